# Sensitivity runs that miss a row elsewhere

The first `make sensitivity` with the dump benches called every dump run a crash. `signoff sim` judges every row that reads a bench's figures, also rows that the whole run judges only at another amplitude or corner, so a clean stream at 2 Vpp or at ff_hot still missed `dump_state_left_fast` (at most 2% at ss_cold and 400 mVpp) and ended with exit status 1. The script took any non-zero status after a clean run as a crash.

It now takes status 1 as a row miss when signoff's output says that rows were missed and holds no other sign of failure (`sensitivity.only_rows_missed`). The first repair also read the bench's own figure line, which names `errors=0`, as an error, and failed the same way; the figure line is now left out of that scan. The table of commit c31751a comes from the run after both repairs.
