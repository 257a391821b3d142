# Fast pole of the extracted core below the row

The schematic core gives a fast pole of 28.1 MHz at tt. The first drawn core, extracted with capacitance, gave 22.2 MHz at tt and 18.3 MHz at ss_cold, under the specification's 21 MHz. Its outputs ran from the low-pass pair down into the channel below the device row, up a spine and along the channel above to the capacitors, and the 42 um load resistors were cut into three segments to keep the row low.

We moved the layout step by step and measured each step with `signoff sim signoff/core.toml pole --corner ss_cold`. The extra capacitance is per output, from the extracted netlist: capacitance to every other net plus twice that to the other output, with the slow-mode plates counted with the outputs that they are shorted to in fast mode.

| Step | Extra capacitance | Pole at ss_cold |
|---|---|---|
| first cut | about 120 fF | 18.3 MHz |
| load resistors as one segment each, in the capacitor row, pole capacitors mirrored about them, plate switches split to both sides | 90 fF | 20.25 MHz |
| low-pass pair, plate switches and output equalizer upside down, so that their drains meet the capacitors in one channel | 83 fF | 20.63 MHz |
| those groups at the top of the device row, next to that channel | 73 fF | 20.92 MHz |
| tail group upright with a short spine, each capacitor just above the tracks that pass under it | 69 fF | 20.99 MHz |
| supplies on fixed tracks, two empty tracks between the outputs, capacitors 1.3 um apart | 68 fF | 21.02 MHz |
| squarer equalizer moved left of the loads, so that its gate tracks end before the pole capacitors | 67 fF | 21.03 MHz |

About 25 fF of what remains is Magic's view of the MIM capacitors, which we keep because it is the kit's extraction. Magic adds about 0.095 fF/um2 between the plates (19.8 fF on a 14.7 um capacitor, 10.4 fF on 10.5 um, 2.5 fF on 4.9 um), on top of the model's own area and perimeter terms, and 6.3 fF from the 14.7 um bottom plate to the substrate.

A resistor cut into series segments is not the schematic's resistor in simulation. LVS merges the segments, but each one carries the model's end resistance (rcon, 255 Ohm for res_high_po_1p41), so three segments of RL gave about 5% more resistance than one.

The extracted pole now reads 25.7 MHz at tt, 21.03 MHz at ss_cold and 32.2 MHz at ff_hot. The margin at ss_cold is 0.1%, so the pole capacitors should be sized for the extracted view.
