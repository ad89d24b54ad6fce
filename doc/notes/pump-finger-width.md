# Wide single-finger pMOS in the PSP model

The dummy buffer showed a -90 mV offset with out at 0.95 V. Its pMOS mirror (w=64u, ng=1) sat at Vsg = 0.66 V for 30 uA, where a finger width of 8 um gave 0.44 V. A sweep at 1 uA per um of width gave Vsg of 0.50 V at 10 um, 0.60 V at 30 um and 0.73 V at 64 um for a single finger, so single fingers wider than about 20 um are not credible in the lv pMOS model. The input pair of the buffer ran in triode as a result.

Every device in the pump and the filter now has fingers of at most 5 um (ng is set from the width). The buffer offset fell to between +7 mV and -14 mV over the out range.
