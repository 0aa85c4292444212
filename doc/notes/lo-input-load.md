# Load of the LO inputs

Each LO pin drives the input of one lo_driver, whose first inverter has a 120/0.15 pull-up and a 20/0.15 pull-down. The pin's load and the power that an LO buffer spends on it are what the datasheet gives. That power does not come from VDD, so the supply-current row does not include it.

## Measuring it

The lo_drive bench prints the load of the worst of its four pins. For each pin it averages the current that flows into the pin over four LO periods, counting only the charging direction. That gives the charge per period, Q. The bench prints `lo_cin_ff` as Q / VDD and `lo_power_uw` as Q VDD f, which is what a rail-to-rail CMOS buffer draws from its own supply to drive the pin.

The power that the bench's own LO source delivers was tried first, and in that draft of the bench it read far too low (134 uW at tt and 930 MHz, or 45 fF). The source is an ideal ramp with 60 ps edges behind 50 ohm, much slower than the pin's RC, so it takes back most of the gate's energy on each falling edge. A real buffer cannot, and it spends C V^2 f. Power averaged at the pin itself is small as well (43 uW at tt in a one-off deck), because a capacitance stores and returns most of its energy.

## Figures

From `signoff sim signoff/arnquad.toml lo_drive --corner tt,ss_cold,ff_hot --at flo=915e6 -j 1`, each figure the worst of the four pins:

| Corner | Supply | lo_cin_ff | lo_power_uw at 915 MHz | Four pins |
|---|---|---|---|---|
| tt | 1.8 V | 168 fF | 499 uW | 2.0 mW |
| ss_cold | 1.62 V | 152 fF | 365 uW | 1.5 mW |
| ff_hot | 1.98 V | 181 fF | 649 uW | 2.6 mW |

The four pins differ by under 1%. At tt the LO buffers thus spend about 2.0 mW, beside the 19 mW that Arnquad takes from VDD at 915 MHz (10.7 mA at 1.8 V, the current bench in the sign-off run that the README gives).

The small-signal input capacitance of one driver at 915 MHz agrees. It comes from an `.ac` with the input held at a DC level, in a one-off deck outside the project with each corner's header from the bench's runs, and the driver's output loaded by the 30 fF of the LO wiring.

| Input level | tt | ss_cold | ff_hot |
|---|---|---|---|
| VSS | 180 fF | 179 fF | 182 fF |
| VDD / 4 | 179 fF | 172 fF | 184 fF |
| VDD / 2 | 192 fF | 140 fF | 195 fF |
| 3 VDD / 4 | 130 fF | 104 fF | 164 fF |
| VDD | 111 fF | 111 fF | 128 fF |

The switched capacitance from the transient lies within this range at every corner.

## Protection

No pin of Arnquad carries ESD protection. The LO pins are bare gates, so they must connect to on-chip LO buffers only, never to a pad.
