# Drawn fingers in another width bin

The first drawn core split each 24 um squarer and replica device into four 6 um fingers and each 22 um triode load into four 5.5 um fingers. LVS merges the fingers, so the match was clean, but the simulated devices changed model. SKY130's MOS models are binned by width as well as length, and under `ngbehavior=hsa` (which signoff sets) `showmod` reports:

| Device | Width | Model bin |
|---|---|---|
| nfet_01v8, L = 0.18 um, as in the schematic | 24 um | nshort_model.7, W from 7 um up, L 0.18 to 0.25 um |
| nfet_01v8, L = 0.18 um, as first drawn | 6 um | nshort_model.15, W 5 to 7 um, L 0.18 to 0.25 um |
| pfet_01v8_lvt, L = 1.2 um, as in the schematic | 22 um | plowvt_model.5, W from 7 um up |
| pfet_01v8_lvt, L = 1.2 um, as first drawn | 5.5 um | plowvt_model.12, W 5 to 7 um |

The layout script now keeps every finger of a device that the schematic draws 7 um wide or more at 7 um or more. The squarer and replica are drawn as 12 um fingers and the loads as 11 um fingers, both in the schematic's bins. The length bin of the squarer was not affected: the extracted netlist writes `l=0.18` literally, which stays in the 0.18 to 0.25 um bin, as the note on the model bin edge explains.
