# Image-rejection model over the band and mismatch

The model takes eRF, eLO and eMIX from block analyses of each corner and mismatch draw and gives IRR = 4 / |eRF eLO / 2 + eMIX|^2. The floor is that of the two mixer transients, from their empty bins.

## Mismatch draws at 433.92 MHz

| Corner | Draws | Failed | Worst | 1st percentile | Median | Least floor margin | Noise estimate (median) |
|---|---|---|---|---|---|---|---|
| ff_hot | 50 | 0 | 43.1 dB | 43.1 dB | 57.7 dB | 24.3 dB, 0 within 20 dB | 22.6 dB |
| ss_cold | 50 | 0 | 43.3 dB | 43.3 dB | 55.9 dB | 15.3 dB, 1 within 20 dB | 21.3 dB |
| tt | 100 | 0 | 43.2 dB | 43.2 dB | 56.9 dB | 21.9 dB, 0 within 20 dB | 21.8 dB |

## Share of each term in the leak

Each share is a term's magnitude in percent of the model's leak |eRF eLO / 2 + eMIX|, from the draw's three errors. The terms add as vectors, so the two shares need not sum to 100. A draw that failed, or whose result holds no eRF, eLO or eMIX, has no share and is counted as not recorded.

| Corner | Draws with a share | Not recorded | Product term eRF eLO / 2, median (range) | Direct term eMIX, median (range) |
|---|---|---|---|---|
| ff_hot | 50 | 0 | 3.28% (0.68 to 35.67) | 101.07% (95.18 to 117.39) |
| ss_cold | 50 | 0 | 2.99% (0.57 to 34.11) | 99.23% (71.54 to 104.48) |
| tt | 100 | 0 | 2.30% (0.34 to 21.39) | 99.36% (90.08 to 104.07) |

## Band without mismatch

| Corner | LO | Model | Floor margin | Noise estimate |
|---|---|---|---|---|
| ff_hot | 300.00 MHz | 82.0 dB | 25.4 dB | 22.8 dB |
| ff_hot | 433.92 MHz | 74.0 dB | 27.7 dB | 22.5 dB |
| ff_hot | 600.00 MHz | 67.1 dB | 32.3 dB | 22.5 dB |
| ff_hot | 930.00 MHz | 63.1 dB | 30.7 dB | 22.8 dB |
| ss_cold | 300.00 MHz | 76.8 dB | 24.1 dB | 21.6 dB |
| ss_cold | 433.92 MHz | 69.7 dB | 24.9 dB | 21.3 dB |
| ss_cold | 600.00 MHz | 67.9 dB | 25.4 dB | 21.2 dB |
| ss_cold | 930.00 MHz | 62.7 dB | 24.7 dB | 21.3 dB |
| tt | 300.00 MHz | 81.6 dB | 28.2 dB | 22.1 dB |
| tt | 433.92 MHz | 70.7 dB | 25.6 dB | 21.8 dB |
| tt | 600.00 MHz | 67.2 dB | 33.1 dB | 21.7 dB |
| tt | 930.00 MHz | 63.7 dB | 27.3 dB | 21.8 dB |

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
signoff sim signoff/arnquad.toml model --at whole=0 -j 8 --corner CORNER --samples N --out build/model/draws-CORNER  (CORNER=N in tt=100 ss_cold=50 ff_hot=50)
PYTHONPATH=python /opt/eda/bin/python3 -m arnquad.model polyphase --r 200 320 510 820 --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
PYTHONPATH=python /opt/eda/bin/python3 -m arnquad.model polyphase --r 260 416 663 1066  --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
PYTHONPATH=python /opt/eda/bin/python3 -m arnquad.model polyphase --r 140 224 357 574  --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
```
