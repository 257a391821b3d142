# StrongARM offset from the cross-coupled NMOS

With a StrongARM input pair of W=8 L=0.5 and cross-coupled devices of W=2 L=0.3, seven mismatch draws at tt gave a latch share of about 1.7 mV rms at the preamplifier input, against 0.8 mV from the preamplifier itself. We found the culprit by removing the mismatch of one device group at a time (a `mult` of 1e8 on the instance scales only the kit's mismatch term). With the cross-coupled NMOS made ideal, the worst draw moved from -3.36 mV to -0.89 mV, and the other groups changed it by 0.2 mV at most.

The preamplifier output sits about 0.25 V below vdd, so the latch input pair runs at a low gm/ID and the cross-coupled NMOS weigh heavily once regeneration starts. The input pair is now W=24 L=0.5 and the cross-coupled NMOS W=8 L=1, which brought the latch share of the two worst draws to about 0.8 mV.
