# Liberty corners of the logic flow

The flow first timed the trim search at ss_100C_1v60 and ff_n40C_1v95 only. Those are not the worst corners. At 1.6 V the sky130hd cells are slower cold than hot, so ss_n40C_1v60 gave 1.78 ns of setup slack against 2.87 ns at ss_100C_1v60, and the shortest paths are a little faster hot at 1.95 V, so ff_100C_1v95 gave 0.159 ns of hold slack against 0.165 ns at ff_n40C_1v95.

The routed design is now timed at all four, with the derate, and `slack_slow_ns` and `slack_fast_ns` are the worst of setup and hold over the two ss and the two ff libraries. The flow repairs at ss_n40C_1v60 and ff_100C_1v95, the worse of each pair.

With the sleep input and six-symbol probes in the logic, `make flow` gives:

| Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_n40C_1v60 | 2.604 | 0.196 |
| ss_100C_1v60 | 3.418 | 0.172 |
| ff_n40C_1v95 | 6.965 | 0.164 |
| ff_100C_1v95 | 6.992 | 0.158 |

That is 0.172 ns of slack at the slow libraries and 0.158 ns at the fast ones, with no routing or antenna violation.
