# Image-rejection floor at the typical corner

Without mismatch the whole circuit's image rejection sits near the numerical floor of a transient, so the irr bench's figure at tt was checked once against its own time step.

| irr bench at tt, no mismatch | irr_db | irr_floor_db | CPU |
|---|---|---|---|
| `.tran 10p 0.7u 0 20p` (as committed) | 92.535 dB | 104.98 dB | 3.0 min |
| `.tran 5p 0.7u 0 10p` (step halved) | 92.555 dB | 105.02 dB | 4.5 min |

Halving the step moved the rejection by 0.02 dB and the floor by 0.04 dB. The floor comes from the empty bins beside +4 MHz, and neither run's figure is within 10 dB of it. The committed step is kept. The figure is still reported as a lower bound, because a numerical error that is coherent with the IF tone would not show in the empty bins.

## Shorter settling

A shorter settling time was tried once to save CI time, with the same bench at tt and no mismatch (`signoff sim signoff/arnquad.toml irr --corner tt --samples 0 --at settle=1e-7`, schematic cells):

| Settling before the 0.5 us window | irr_db | irr_floor_db | gain_db |
|---|---|---|---|
| 0.2 us (as committed) | 92.535 dB | 104.98 dB | 14.518 dB |
| 0.1 us | 89.006 dB | 90.18 dB | 14.741 dB |

At 0.1 us the floor rose by 15 dB, the rejection sat within 2 dB of it, and the gain moved by 0.2 dB, so the start-up residue is still in the window. The 0.2 us settling is kept.

## Step ceiling on the extracted core

With the filter and the switch core extracted, the irr run at tt took 11.2 CPU minutes against 3.0 on the schematic, because the extraction splits each switch into its four fingers. The ceiling on the time step was raised once, with the same bench at tt and no mismatch (`--at tmax=40e-12` on a copy of the deck with the ceiling as a parameter, first-cut amplifier):

| Step ceiling | irr_db | irr_floor_db | gain_db | CPU |
|---|---|---|---|---|
| 20 ps | 71.076 dB | 101.33 dB | 14.520 dB | 11.2 min |
| 40 ps | 71.153 dB | 101.35 dB | 14.517 dB | 8.6 min |

The figures moved by 0.08 dB and the floor by 0.02 dB, so the irr bench now runs with a 40 ps ceiling. The CPU times were read on a loaded machine and compare only with each other.
