# Trim search across a sleep

The first trim logic had no sleep input. The detector holds dout low while asleep, and a low decision reads as "the flip is below this code", so a search that ran through a sleep walked down to a wrong code and then raised done as if nothing had happened. In Icarus, with the flip point at 80.3 (threshold code 85), a start while asleep ended with code 5, and a sleep of 8 symbols starting 12 symbols into a search ended with code 76. Nothing stopped a start on the first edge after release either, while the bias was still starting and the low-pass outputs were still shorted.

The logic now takes `sleep`. While it is high, done is low, a search in progress goes back to its first probe, and a start seen in sleep waits. A probe counts only from the second rising edge after release, so its first vote reads a decision four symbols after the equalizer lets the outputs go. We chose to restart rather than wait for a new start, so that a controller which starts the search and then sleeps still gets a valid code, and done stays low until it has one. The code held after a finished search survives a sleep as before, and done returns one edge after release.

The testbench's detector model now shorts the low-pass outputs in sleep until the first clock edge after its bias has started, and the bench runs a start in sleep, a sleep in mid-search and a start on the first edge after release, 24 flip points each. With the restart taken out, it fails 34 checks, among them code 76 for the sleep 12 symbols into the search at 80.3.
