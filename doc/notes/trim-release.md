# Trim gate nets after release

In sleep the ladder, its rail and both gate dividers float at `vcm`, so `vgrep` = `vgsq` = `vcm` and the keeper carries no divider current. At release `vcm` jumps from its keeper value and overshoots for a few ns, and `vgsq` follows through Rb (21 kOhm) into the core's 1.5 pF of gate networks, while `vgrep` with only gate load follows at once. The difference `vgrep` - `vgsq` therefore takes 310 to 400 ns to come within 16 uV (0.1 LSB) of its final value, against a release budget of about 270 ns in fast mode. Narrowing the top resistors (W = 0.35 um, distributed RC near 25 ns) did not shorten it, since the cause is the vcm step. Matching the RC of the replica gates to the squarer's, a lower Rb, or a buffered vcm would each cut it.

All three were later taken in part: the core gives the replica gates the squarer's RC, vcm comes from a 100 uA copy of a squarer device, and the divider ends went to 5 kOhm and then 2.5 kOhm (vcm-settling.md and bias-release-settling.md).
