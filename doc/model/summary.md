# Image-rejection model over the band and mismatch

The model takes eRF, eLO and eMIX from block analyses of each corner and mismatch draw and gives IRR = 4 / |eRF eLO / 2 + eMIX|^2. The floor is that of the two mixer transients, from their empty bins.

## Mismatch draws at 433.92 MHz

| Corner | Draws | Failed | Worst | 1st percentile | Median | Least floor margin | Noise estimate (median) |
|---|---|---|---|---|---|---|---|
| ff_hot | 200 | 0 | 40.7 dB | 43.7 dB | 53.1 dB | 7.2 dB, 7 within 20 dB | 29.0 dB |
| ss_cold | 200 | 0 | 40.2 dB | 42.8 dB | 52.9 dB | 7.9 dB, 13 within 20 dB | 26.9 dB |
| tt | 200 | 0 | 40.8 dB | 43.7 dB | 53.2 dB | 2.8 dB, 9 within 20 dB | 28.0 dB |

## Band without mismatch

| Corner | LO | Model | Floor margin | Noise estimate |
|---|---|---|---|---|
| ff_hot | 300.00 MHz | 80.4 dB | 22.9 dB | 29.3 dB |
| ff_hot | 433.92 MHz | 73.4 dB | 13.2 dB | 29.0 dB |
| ff_hot | 600.00 MHz | 66.6 dB | 29.7 dB | 29.1 dB |
| ff_hot | 930.00 MHz | 62.8 dB | 28.5 dB | 29.7 dB |
| ss_cold | 300.00 MHz | 77.8 dB | 12.9 dB | 27.0 dB |
| ss_cold | 433.92 MHz | 71.1 dB | 14.0 dB | 26.9 dB |
| ss_cold | 600.00 MHz | 69.4 dB | 15.7 dB | 27.0 dB |
| ss_cold | 930.00 MHz | 63.9 dB | 16.9 dB | 27.6 dB |
| tt | 300.00 MHz | 81.2 dB | 19.1 dB | 28.2 dB |
| tt | 433.92 MHz | 71.5 dB | 17.7 dB | 28.0 dB |
| tt | 600.00 MHz | 67.5 dB | 22.6 dB | 28.0 dB |
| tt | 930.00 MHz | 63.9 dB | 22.2 dB | 28.5 dB |

Without mismatch the mixer transients resolve the rejection only to within their floor, so a band figure whose margin is under 20 dB is a lower bound.

## Filter margin

Ideal filter wired as ppf, driven differentially from an ideal source:

| RC | Least rejection | Most loss |
|---|---|---|
| nominal | 46.8 dB | 6.4 dB |
| RC 30% high | 46.6 dB | 6.4 dB |
| RC 30% low | 45.1 dB | 6.4 dB |

## Commands

```
signoff sim signoff/arnquad.toml model --at whole=0 -j 8 --corner tt,ss_cold,ff_hot --samples 0 --at flo=300e6,433.92e6,600e6,930e6 --out build/model/band
signoff sim signoff/arnquad.toml model --at whole=0 -j 8 --corner CORNER --samples 200 --out build/model/draws-CORNER  (CORNER = tt ss_cold ff_hot)
PYTHONPATH=python /opt/eda/bin/python3 -m arnquad.model polyphase --r 200 320 510 820 --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
PYTHONPATH=python /opt/eda/bin/python3 -m arnquad.model polyphase --r 260 416 663 1066  --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
PYTHONPATH=python /opt/eda/bin/python3 -m arnquad.model polyphase --r 140 224 357 574  --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
```
