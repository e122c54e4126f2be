# ota: gain at the low end of the swing at fast, hot and 1.08 V (a crossing)

**Seen.** At the crossing fast/70 C/1.08 V (process ff, res/cap bcs; not one of the three
configured corners), benches/ota_ac.sp gives 62.3 dB at vag but 57.6 dB at vag - 250 mV
(61.8 dB at vag + 250 mV). At tt, slow_cold, fast_hot and slow/0 C/1.32 V every figure is
>= 61.1 dB.

**Cause.** At 70 C the NMOS cascode needs ~4 Ut = 0.12 V or more, and the sink sits at ~0.17 V:
with the output at 0.29 V the cascode is left 0.13 V and its gm/gds falls from ~40 to ~25.

**Tried.** Lower vcn (sink Vds -20 mV): the sinks' ro fell and the gain at vag - 250 mV fell at
every other corner (-0.6 dB) while this case gained only 0.3 dB. Not kept.

**Status.** Open, listed. The filter keeps outputs within vag +- 200 mV; the gain at that swing
in this crossing was not run. A cascode bias from a replica of the sink at a fixed Vds would
remove the spread of the diode's tracking; not done in this cut.
