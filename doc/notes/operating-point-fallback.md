# Operating point found only by the transient fallback at -40 C

With the new amplifier first stage and the degenerated follower sinks together, ngspice's Newton iteration no longer finds the operating point of some whole-circuit decks at -40 C. Gmin stepping and source stepping both fail, and ngspice falls back to a transient operating point, which signoff reports as a note. In the CI runs at commits ed13a6a and ead8413 this happened in stability at tt and ss_cold at -40 C (nine times a run, once for each .op and .ac), in nine of the ten irr samples and all five psrr samples at ss_cold, in the noise run at ss_cold, and in four of the conversion runs at -40 C or ss_cold. No run at 85 C or at ff_hot needed it. On a copy of the noise bench's operating point at ss_cold, the new amplifier with the bias cell of before and the amplifier of before with the new bias cell each converged by gmin stepping. The stability bench at tt, -40 C already needed the fallback with the new amplifier and the bias cell of before.

The state that the fallback reaches is the intended one. In the noise bench at ss_cold the outputs sit 2.2 mV below VCM, CMC at 1.365 V and the first-stage outputs at 0.818 V, and every row of the CI run at commit ead8413 passes, with power-up settling checked separately from a supply ramp and from outputs at VDD. A transient operating point can still leave a bistable node wherever the ramp puts it, so this stays open.

**Cause, as far as it was traced.** On a copy of the noise bench's operating point at ss_cold, the fallback goes away when the tia is removed, when two of the four followers are removed, or when the CMFB's MPB feeds 8 uA into CMC in place of 4 uA. More supply resistance or more Newton iterations (`itl1`, `gminsteps`, `srcsteps`) did not help. The node that fails is therefore the high-impedance CMC and replica-drain pair of the CMFB, which MPB alone biases while the error pair is off, and the followers' extra current only tips the iteration over.

**Not fixed.** A larger MPB raises the current that the loads keep with the outputs at VDD to that of the lifts, which brings back the latch that the lifts prevent (design note "Amplifier latched with its outputs at VDD"), so the fix needs the lifts and MPB resized together and the startup, stability and noise benches run again. That was not done.
