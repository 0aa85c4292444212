# LNA design

The LNA is a noise-cancelling balun. A cascoded common-gate stage matches the 50 ohm antenna and drives DP, and a cascoded common-source stage, AC-coupled from the same input node X, drives DN in antiphase. Each drain has a load resistor to VDD and a PMOS source beside it, held by its own common-mode loop at VREF = 0.6 VDD, and a deep n-well source follower with its body on its source drives OUTP or OUTN. In low gain a resistor, a MIM capacitor and an NMOS switch to VSS in series shunt each drain. The sizes and the reason for each stand beside the devices in `schematic/lna.sch`. This note covers the choices that span several devices.

The sheet connects every device by net labels, with no drawn wires. Its first version was written by a script that is not kept, and it has been edited as a source file since, so no generator goes with it. Its netlist (`make build/schematic/lna.spice`) is what every bench and the fault patch read; the sheet itself was not checked by eye.

## Ratios

The common-source stage runs at 5.8 mA and 85 mS, 4.2 times the common gate's 20.4 mS, rather than the three times of the first plan, because its noise sets most of the noise figure (design note "LNA noise figure above its rows"). The load ratio follows the balance, not the gm ratio: the common-source load is 24 units of 12 kohm in parallel (500 ohm) against 8 units (1.5 kohm), a ratio of 3.0, because the coupling capacitor passes 96% of X to the common-source gate, the body term adds to the common-gate gm, and the two cascodes lose differently. The low-gain shunts have their own ratio, 32 units against 8, because in low gain they swamp the parts of each load that do not scale. They are 2.85 um wide, because at 5.73 um their poly put about 60 fF on DP and 225 fF on DN in high gain.

## Drain level

VREF is a divider of VDD, so the drains sit at 0.97 V at 1.62 V, 1.07 V at 1.8 V and 1.18 V at 1.98 V. At the low supply this keeps each follower's sink 0.12 V above its Vdsat, with the follower's source at 0.23 V, and leaves 0.65 V for the PMOS source. The load resistors then carry a current that changes less over the corners than with a fixed level, so the sources keep conducting at ff_hot. Each drain has its own loop, so the drains do not part when the two stage currents drift apart.

## Phase trims

Two MIM capacitors with their bottom plates on VSS trim the output phase: 680 fF on the common-source cascode node, which flattens the phase error over the band, and 77 fF on DN, which centres it. The MIM reads 11% low at ff_hot and 11.5% high at ss_cold, so the two are centred between those corners. The phase error then spans -2.77 to 2.94 deg over the corners, the band and both modes. Any change to a stage's current or to a drain's capacitance moves it, so such a change is followed by a retrim (design note "LNA output balance over the corners").

## Low gain

The series MIM holds each drain's DC in both modes: the drains move by less than 0.1 mV between modes. Its size is a trade between area and the step's flatness over the band. With 7.4 pF, 80 ohm and the switch's 21 ohm the shunt's corner sits near 210 MHz, which gives 18.1 to 18.5 dB at 433.92 MHz over the corners. The common-source side copies the common-gate side's time constant, so the balance holds in low gain.

## Budgets at tt

| Block | Current |
|---|---|
| Common gate | 1.24 mA |
| Common source | 5.79 mA |
| Followers | 2 x 1.28 mA |
| Bias, loops and reference | 0.30 mA |
| Total, from the supply | 9.89 mA |

| Stage, 433.92 MHz, tt | Gain |
|---|---|
| X over half the source voltage | -0.3 dB |
| Drains, differential, over X | 30.6 dB |
| Followers into the down-converter's input | -2.5 dB |
| Total, OUTP - OUTN over half the source voltage | 27.9 dB |
