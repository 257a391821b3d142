# A symbol stream that never moves dout

`fast_ber` and `slow_ber` came to print the delay from `clk_logic` to each change of `dout`, for the logic's timing constraints. In `make sensitivity`, fast mode at ss_cold at 230 mVpp and slow mode at ff_hot at 250 mVpp read every one as a zero, so `dout` never changed over the stream. The delay measurement then had nothing to read and failed, and the bench printed no error count, which is what the bisection needs. The benches now read the delay only when `dout` changes, say so in their output when it does not, and count the errors either way. At 400 mVpp, where the rows are judged, every stream moves `dout`.
