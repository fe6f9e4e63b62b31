# Design failures

Each design failure met while building humwell: what was seen, its cause, and the fix. Newest
last. A failure that is not fixed yet says so and names its row in signoff/pending.

## The bit and the column (hw_half, hw_bit, hw_column, hw_wdrv)

1. **SNM by DC sweep flipped at random.** The snm bench first swept the series noise source with
   .dc. Under the kit's start-up setting (ngbehavior=hsa) ngspice re-solves every DC point from
   scratch (gmin stepping) instead of continuing from the last one, so a bistable pair landed in
   either state and the flip point was noise. Fix: a very slow transient ramp of the noise
   source; ramps of 10 s and 100 s agreed within 1 mV of each other and of a DC sweep run
   without that setting. (One earlier DC try also flipped both cells at once through a shared
   source: each cell now has its own sources.)
2. **The SNM post script rejected the ramp's data.** Short steps at the flip printed repeated
   time stamps at 7 digits. Fix: 12 digits, and repeated times accepted.
3. **Write too slow with a 4-finger bias PMOS**: 1.11 us at ss and 1.55 us at fnsp, 0 C (budget
   1 us). Cause: the pull-up's well rises through the bias PMOS, 2.1 nA a 1 um finger at 0 C and
   0.45 V. Fix: 12 fingers.
4. **Column-node settling too slow with the small bias inverter**: 9.6 us at ss and 3.5 us at
   snfp to 0.2 mV after X (the first decision comes 1 us after X in fast mode). Cause: the bit's
   plate is charged by the bias PMOS and pulled back by the bias NMOS, both weak at 0 C and
   0.45 V; the plates storing 0 are kicked up by COL's rise through their unit. Partly fixed:
   12 PMOS fingers and a 16 um NMOS give 3.5 us at ss and 1.7 us at snfp, 0.17-0.25 us at tt and
   fnsp. **Still open** against the plan's settling budget (0.2 mV in half a cycle at the slow
   corners): listed in signoff/pending as `settling`. A bias PMOS with its body on its own gate
   (forward-biased while it conducts) reached 1.08 us at ss with the earlier sizes, at a cost
   of 42.8 nW array static power (budget 50 nW); not adopted yet.
5. **Bitline droop from the write driver's fight.** BL is pulled up by an NMOS from VDDA (gate
   DIN) and down by a weak NMOS (gate WE); while both are on, BL drooped 8 mV. Fix: a 4 um
   pull-up and an l = 16 um pull-down: 0.9 mV and 2 uA, only while writing a 1.

## The whole column

6. **Every bit sat at its metastable point after the supply ramp** (func at tt: startup_faults =
   16; q = qb = 0.145 V at 0.5 V). The simulated bit is symmetric but for small wire loads, and
   ngspice's transient has no noise, so nothing resolves the bits within the 1 us between the
   end of the ramp and the check. Silicon resolves them from mismatch and noise. Fix in the
   bench: see the func bench's start-up noise kick and later check.
