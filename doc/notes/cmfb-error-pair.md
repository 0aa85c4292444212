# CMFB error pair at the edge of triode

The CMFB error pair kept almost no drain-source margin.

**Cause.** Its drains sit at the NMOS diode voltage (0.75 V) against its gate plus |Vt| (0.8 V).

**Fix.** The error pair's bodies are tied to VDD, which raises |Vt|, and its L is 0.5 um. It kept at least 107 mV of margin at every corner in the first cut. The sink degeneration later raised VBNC by 60 mV and the control node with it (design note "Amplifier noise at 4 MHz"), which leaves 97 mV at ff, 1.98 V, 85 C.
