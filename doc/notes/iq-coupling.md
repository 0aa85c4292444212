# Wanted and image tones convert with different gain

At tt without mismatch the image tone converts 0.8 dB below the wanted tone: 21.66 mV against 23.79 mV on I (irr bench, `signoff sim signoff/arnquad.toml irr --corner tt --samples 0`, each tone's amplitude projected over the 0.5 us window). Image rejection is not affected, because it compares each tone's leak with the wanted tone's own output, but the two amplifiers cannot be treated as independent loads in the model.

**Cause.** With the 25% LO each follower's 5 pF coupling capacitor is connected to IP, QN, IN and QP in turn. The mixer translates its reactance (-j73 ohm at 433.92 MHz) into a coupling between the I and Q amplifier inputs. The wanted and image tones reach the outputs with opposite I/Q sequence, so this coupling looks like -j59 ohm in series with the path for one sequence and +j59 ohm for the other, beside about 116 ohm of real path resistance. The amplifier's own input impedance at 4 MHz is not purely real. An .ac of one amplifier with its feedback network, driven by a differential current, reads 6.2 + j27 ohm for each input at tt (closed loop, finite loop gain). The two sequences therefore see path impedances of different size and convert with different gain. A current-drive estimate from these numbers, |122 + j86| against |122 - j32| ohm, gives 1.5 dB with the right sign, about twice what was measured, because the loop's feedback factor also moves with the source impedance and the estimate leaves that out.

**Check.** With the coupling capacitor raised tenfold to 50 pF in a scratch copy (not a design change), the same bench reads 25.74 mV against 25.51 mV, a difference of 0.08 dB. The asymmetry scales with the capacitor's reactance, as the cause above predicts.

**Consequence.** The model must take the direct I/Q error of the switches and amplifiers from a transient with the LO running and an image-sequence test signal, so that each amplifier sees the translated source impedance for each sequence, rather than from an .ac with the LO held.
