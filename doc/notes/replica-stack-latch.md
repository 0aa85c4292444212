# Amplifier latched with its outputs at VDD

The first netlist of the PMOS-input first stage never settled in the startup bench. After the supply ramp the outputs stopped 121 mV above VCM, and from VDD they stayed at VDD (`stuck_ramp = 4`, `stuck_high = 4` at tt, ss_cold and ff_hot, -40 and 85 C). The operating point of the stability bench found the same state at VDD.

**Cause.** The CMFB's replica (MRC over RRC) has its drain held a Vgs of the low-Vt diode MCG below CMC. MCG was 2/1 at 8 uA and needed 0.68 V, more than the replica's own Vgs at that current. With the error pair off the replica fell into triode (Vds 9 mV), CMC rose to 0.71 V, and the loads sank all 60 uA of the lift current with X at 66 mV, so the second stage stayed off. After the ramp the same stack left the replica with 0.10 V across it, at the edge of triode, so it needed more gate voltage for its current and the loads carried too much, which is why the outputs ended 121 mV high.

**Fix.** MCG is 30/0.15 (W/L 200), so its Vgs stays below the replica's down to MPB's current. With the outputs at VDD the loads now keep 4 x MPB's 4 uA, about half of the lift current. The startup bench settles at every corner, 2.2 to 2.3 us after the ramp and within 0.7 us from VDD (design note "Amplifier noise at 4 MHz", attempt 7).
