# Glitch on dout at each clock edge

During the comparator's first cut, dout showed a short glitch at each clock edge. Halving the StrongARM's tail device and skewing the two inverters that buffer its outputs toward the SR latch removed it. The cause was not isolated further before the fix, so this note records only the symptom and the change.
