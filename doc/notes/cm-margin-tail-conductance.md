# Common-mode margin lost to the tail's output conductance

With the folded cascode replaced by a PMOS pair on NMOS loads, the worst common-mode margin was 57 to 58 degrees, at 85 C, against the 61.9 degrees of the folded cascode.

**Cause.** The common-mode loop holds an inner positive loop: the outputs move the inputs through the feedback resistors, the pair's sources follow, and the tail's output conductance changes the current into X. With a 1.2 mA tail at L 0.5 (gds near 150 uS) that loop subtracts phase at the crossing, and moving the tail alone to L 1 gave back 5 to 6 degrees. The crossing could not move up to escape it, because the loads' gates put about 1 pF on CMC, which by estimate places the CMC pole near 50 to 60 MHz.

**Fix.**
- Every current source on VBP in the first stage and the CMFB (tail, lifts, CMFB tails, MPB) is L 1, which halves their output conductance. L 1 carries about 0.65 of the L 0.5 current at the same W/L, so their widths were raised, and their ratios hold because they share one length.
- A 1 pF capacitor across RDEG raises the error pair's gm above 30 MHz, a phase lead at the crossing, and RDEG fell to 5 kohm for a tighter output common mode.
- The nulling resistors are 680 ohm, which puts the Miller zero near 100 MHz.

The worst margin of the four loops is now 68.1 degrees (ff, 85 C). The CMFB with its sense capacitors grounded, as in the planted fault, gives 21 to 33 degrees at the same six points, checked by editing a copy of the stability deck.
