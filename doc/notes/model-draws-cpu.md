# CPU time of the model's mismatch draws

Each draw of `make model` runs the block analyses of one mismatch sample: the held-LO .ac and .op decks, the four held phases of the switches, the amplifier's .noise, a short transient of the LO drivers, and the two eMIX transients (wanted and image, each 120 ns of settling and one 250 ns window). The eMIX transients take about 90% of a draw. In the CI runs of the model bench a sample's block analyses took 94 to 120 CPU seconds (commit 66f5dac) and 101 to 117 (commit 538ac3b), and in `make model` with eight draws at a time on the eight cores about two minutes of wall time each.

Three corners of 200 draws are about 20 CPU hours, so the draws were run one corner at a time. The 200 draws at tt ran first. A start of the ss_cold draws beside the last tt draws was stopped after 32 draws for lack of time, and its results were not kept. The draws at ss_cold and ff_hot then ran alone on the eight cores, with `make model MODEL_CORNERS="tt ss_cold ff_hot"`, which kept the band and the tt draws and ran only the two missing corners: ss_cold took 43 minutes of wall time and ff_hot 42 minutes, and no draw failed or timed out. All 600 draws are in the model's results.

**Failure.** The first `make model` ran at the lowest priority beside a whole CI run. Its band points at tt and ss_cold waited for the CPU and hit signoff's 30-minute time-out for a run, and `doc/model/band.csv` would have held them as failures. The band was run again alone with the same command (`signoff sim signoff/arnquad.toml model --at whole=0 -j 8 --corner tt,ss_cold,ff_hot --samples 0 --at flo=300e6,433.92e6,600e6,930e6 --out build/model/band`), and all twelve points finished. The Makefile now keeps each step's folder, so a later `make model` reruns only what is missing.
