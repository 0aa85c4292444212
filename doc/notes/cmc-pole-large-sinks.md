# Common-mode phase margin lost to larger sinks

Sinks of 120/1.5 (nine times the gate area of the 40/0.5 sinks) took the common-mode phase margin to 38 degrees at tt, 85 C. Sinks of 80/1 still left 47 degrees at ff, 1.98 V, 85 C.

**Cause.** The CMFB replica diode drives the sinks' gates on CMC. Its pole sits at the replica's gm over the gate capacitance of both sinks, and with a 1:5 replica a larger sink moves that pole down towards the 40 MHz common-mode crossing.

**Fix.** The replica is 1:2.5 of a sink (32/1 in four fingers), and the CMFB tails carry 96 uA each to feed it. RDEG is unchanged, so the common-mode loop gain halves and the crossing moves to 20 to 34 MHz. With the sink resistors that followed, the worst common-mode margin in the stability bench is 64.0 degrees and the worst of all loops the differential one at 61.9 degrees, both at ff, 1.98 V, 85 C.
