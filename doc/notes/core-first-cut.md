# Detector core, first cut: what failed

## Squarer current from the vcm diode

A W=12 L=0.15 squarer device at the gate voltage of the W=1.2 L=0.15 vcm diode (10 uA) carried 248 uA at tt with sq at 1.5 V, not 100 uA. The narrow diode has a higher threshold than the wide device, and the squarer's drain sits 0.7 V above the diode's, so short-channel DIBL adds about 50%. We moved the squarer to L = 0.18 um and W = 9.6 um, which gives 99 uA at gm/ID 14 at tt (110 uA at ss_cold, 114 uA at ff_hot). A vcm diode drawn with the squarer's own L and finger width would track better.

## Squarer gain over corners

With the loads at vgp from the W=2 L=1 pfet diode (15 uA), the load overdrive is only about 0.4 V, so a 0.2 to 0.36 V drop is not deep triode. G_sq came out 4.7 at tt, 6.5 at ss_cold and 11.4 at ff_hot with ideal bias currents, and 4.8, 7.8 and 6.9 with a bench beta multiplier. A wider load (W = 48 um) narrows the spread (3.1, 3.8, 4.7) at the cost of gain. Fixed later with lvt loads (squarer-load-depth.md).

## Low-pass pair at ss, 1.62 V, 85 C

At this crossing sq sits at 1.46 V while lpp falls to 0.78 V (RL rises with temperature and the res high corner), so the input pair enters triode, the chain gain drops to 9 and the fast pole reads 49 MHz. A smaller RL times tail current, or a lower sq, would restore saturation. With the lvt loads sq sits at 1.35 V there and the pair stays saturated (squarer-load-depth.md).
