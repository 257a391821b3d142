# Slow vcm after release

At tt the release bench showed lpp - lpn still moving 16 mV, 150 ns after sleep fell. The gate difference vgrep - vgsq had settled within 40 ns, but vcm came from a 10 uA diode (1/gm about 6.7 kOhm) and reached the gates through the 21 kOhm ends of the trim dividers into 3 pF of gate networks, a time constant near 50 ns. The start-up overshot vcm by 90 mV, the squarer current followed it, and because the squarer gain depends on that current, the threshold offset at the low-pass output moved with it.

We made vcm an exact copy of one squarer device at 100 uA (about 0.7 kOhm) and cut the divider ends to 5 kOhm, so vcm's time constant is now about 10 ns. The trim range stayed at -10.01 to +9.85 mV. This exposed the next limit: the squarer gain itself, which doubled to 8.4 because the loads leave deep triode at the higher current. That is in core-first-cut.md.
