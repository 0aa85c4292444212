# Amplifier output offset and supply rejection

Each follower's coupling capacitor visits four amplifier inputs per LO period, so at low frequency the inputs are joined by switched-capacitor resistors near 460 ohm. The OTA's input offset therefore reaches the output with a noise gain near 10, and with mismatch the first cut's differential outputs sat up to 49 mV from zero. The supply rejection follows the offset: in the first cut's psrr run (5 samples at each corner) the worst sample gave 41.2 dB at ss_cold, against the specification's 40 dB.

## What sets the offset

The offset was traced sample by sample with a working deck (not kept) that runs .op on one amplifier in the noise bench's surroundings (360 ohm across the inputs, noise gain near 11). For each of 30 mismatch samples the output offset was fitted against the threshold difference of each matched pair, which the kit's mismatch models move. The fit left 0.1 mV unexplained in the first cut, so the thresholds are the whole story there.

| Pair | Size (first cut) | Gain to the output | Output share, first cut (1 sigma) | Size (now) | Output share, now |
|---|---|---|---|---|---|
| Folding sinks MSP, MSN | 40/0.5 | 14.9 | 15.4 mV | 80/1 over 250 ohm | 3.4 mV |
| Input pair MINP, MINN | 200/0.5 | 10.6 | 13.5 mV | 400/1 | 5.9 mV |
| PMOS loads MLP, MLN | 25/0.5 | 3.3 | 7.8 mV | 25/0.5 | 6.9 mV |
| NMOS cascodes MCP, MCN | 10/0.5 | 1.0 | 1.8 mV | 10/0.5 | 0.7 mV |
| Output stage and PMOS cascodes | | below 0.05 | below 0.3 mV | | below 0.3 mV |

The sinks led because they carry 240 uA, more than the input pair, and at 40/0.5 their gm exceeded the pair's, so their threshold difference reached the output with more gain than the pair's own.

## Fix

- The sinks are 80/1, four times the area at the same W/L, so their Vdsat does not move. A 250 ohm res_high_po under each (gm R near 0.7) divides their share by a further 1.7. VBNC is 60 mV higher (RNC 35.7 um) to give back the drop, and every sink keeps at least 0.15 V above its Vdsat at ss, 1.62 V, -40 C.
- The input pair is 400/1, twice the area at the same W/L.
- The CMFB replica is 1:2.5 of a sink with 96 uA tails, because the larger sinks loaded CMC (see the note on the common-mode phase margin lost to larger sinks). The replica's resistor is trimmed to centre the output common mode (see the note on the output common mode after sink degeneration).
- The loads stay at 25/0.5, because a longer load no longer tracks the VBP diode (see the note on long loads).

The sink resistors' own mismatch now leaves about 4 mV of the fit unexplained.

| One amplifier, .op on 30 samples | tt | ss_cold | ff_hot |
|---|---|---|---|
| First cut, sigma of the output offset | 25.5 mV | 25.1 mV | 25.9 mV |
| First cut, range | -40.6 to 72.3 mV | -40.1 to 70.5 mV | -41.3 to 73.2 mV |
| Now, sigma of the output offset | 12.5 mV | 12.0 mV | 12.9 mV |
| Now, range | -26.8 to 22.9 mV | -25.9 to 21.6 mV | -27.4 to 24.3 mV |

## Supply rejection

The psrr bench was run on the whole circuit with 5 mismatch samples at each corner (`signoff sim signoff/arnquad.toml psrr --corner tt,ss_cold,ff_hot --samples 5`).

| psrr_db | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 | Worst |
|---|---|---|---|---|---|---|
| tt | 68.7 | 62.1 | 53.2 | 54.7 | 57.8 | 53.2 dB |
| ss_cold | 73.7 | 63.5 | 48.3 | 50.4 | 54.2 | 48.3 dB |
| ff_hot | 63.8 | 60.5 | 56.0 | 56.9 | 58.3 | 56.0 dB |

The first cut's worst was 41.2 dB (ss_cold). Adding devices changes the order of the mismatch draws, so a sample number does not name the same draw before and after, and only the worst of each run is compared.

## Output offset in the irr bench

The irr extractor prints `offset_mv`, the larger in magnitude of the DC of I and of Q in the wanted record over the rejection's window. The project row `output_offset` holds it to 40 mV over the same 10 samples and three corners as the image-rejection row. The limit keeps the offset within a tenth of the +/-0.4 V differential range that the outputs, centred on VCM, share with the complex IF filter's input. That leaves the filter its headroom and its own offset budget, and 40 mV across the 20 kohm stand-in is 2 uA of DC for its first stage.

The irr bench was run on the whole circuit without mismatch and with 2 mismatch samples at each corner (`--samples 2`). The sample runs of ss_cold and ff_hot used a configuration that holds the same corners, cells and bench with the offset row alone. The first cut's figures are from its own irr run.

| irr bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| First cut, worst offset_mv with mismatch | 49 mV (sample 1) | 49 mV (sample 1) | |
| Now, no mismatch | 6.2 mV | 5.3 mV | 6.2 mV |
| Now, sample 1 | 5.7 mV (irr 54.6 dB) | 6.0 mV (irr 53.6 dB) | 4.7 mV (irr 55.0 dB) |
| Now, sample 2 | 1.9 mV (irr 69.0 dB) | 3.4 mV (irr 65.9 dB) | 1.1 mV (irr 69.8 dB) |

Note that about 6 mV remains without mismatch, so the offset row is not set by mismatch alone. Two samples at each corner are too few to judge the row's 30 draws, which the `output_offset` row runs in full.

## Other rows after the change

| Row | Bench and runs | Now | First cut |
|---|---|---|---|
| Phase margin | stability, three corners at -40 C and 85 C | 61.9 degrees (ff hot) | 65.1 degrees |
| Power-up | startup, same six points | 0.92 us worst (ss cold) | |
| Supply current | current, tt | 10.73 mA | 10.3 mA |
| Conversion gain | conversion, three corners at -40 C and 85 C | 12.9 dB worst (ff, 85 C) | about 12 dB |
| IF bandwidth | same runs | 11.3 MHz worst (ss, 85 C) | 10.5 MHz |
| Image rejection with mismatch | irr, 2 samples a corner | 53.6 dB worst (ss cold, sample 1) | 44.6 dB worst |

The input-pair tail keeps 308 mV above its Vdsat at ss, 1.62 V, -40 C (tail_margin_mv), the sinks 162 mV, the CMFB tails 218 mV and the CMFB replica 162 mV. The conversion rows with the LO at 300 and 930 MHz were not rerun.

The folding sinks are gone from the rebuilt first stage (design note "Amplifier noise at 4 MHz"), whose NMOS loads sit over 600 ohm, so their threshold mismatch reaches the output divided by the degeneration. In the CI run at commit ead8413 the worst offset of the ten samples at each corner was 16.5 mV (tt, sample 5), against 29.4 mV before, and the worst supply rejection 47.8 dB (ss_cold, sample 5). The fit of the offset against each pair's threshold difference was not repeated for the new stage.
