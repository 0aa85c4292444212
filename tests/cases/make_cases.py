"""Synthetic records for the extractors' tests

It rewrites every settings file and record below this folder. The records are
written in ngspice's wrdata layout (a time column before each vector).
"""

import math
from pathlib import Path

import numpy as np

HALF_SOURCE_V = 4.472e-3
SETTLE_S = 0.2e-6
HERE = Path(__file__).parent


def write(path, time, *waves):
    with open(path, "w") as out:
        for index in range(len(time)):
            out.write(" ".join(f"{time[index]: .8e} {wave[index]: .8e}" for wave in waves) + "\n")


def settings(path, **values):
    path.write_text("".join(f"{key} {value:g}\n" for key, value in values.items()))


def iq(time, frequency_hz, gain_error, phase_deg, amplitude):
    """A complex tone seen through a Q channel with a gain and phase error."""
    phase = 2 * math.pi * frequency_hz * time
    return amplitude * np.cos(phase), amplitude * (1 + gain_error) * np.sin(phase + math.radians(phase_deg))


def irr_cases(folder):
    window_s, if_hz = 0.5e-6, 4e6
    time = np.linspace(0, SETTLE_S + window_s, 1400)
    settings(folder / "irr.txt", if_hz=if_hz, settle_s=SETTLE_S, window_s=window_s, half_source_v=HALF_SOURCE_V)

    # Write two pairs with different errors
    for label, gain_error, phase_deg in (("a", 0.02, 1.0), ("b", 0.005, 0.3)):
        write(folder / f"wanted_{label}.dat", time, *iq(time, if_hz, gain_error, phase_deg, 0.02))
        write(folder / f"image_{label}.dat", time, *iq(time, -if_hz, gain_error, phase_deg, 0.02))

    # Write wanted records with a different DC on I and on Q, the larger on each in turn
    for label, i_dc, q_dc in (("offset_i", 3e-3, -1e-3), ("offset_q", 1e-3, -4e-3)):
        i_wave, q_wave = iq(time, if_hz, 0.02, 1.0, 0.02)
        write(folder / f"wanted_{label}.dat", time, i_wave + i_dc, q_wave + q_dc)

    # Write an image record whose DC is larger than any wanted record's
    i_wave, q_wave = iq(time, -if_hz, 0.02, 1.0, 0.02)
    write(folder / "image_offset.dat", time, i_wave - 9e-3, q_wave + 9e-3)

    # Write a record cut short of the window
    short = time[: len(time) // 2]
    write(folder / "image_truncated.dat", short, *iq(short, -if_hz, 0.02, 1.0, 0.02))

    # Write a record whose last line lost its Q columns
    write(folder / "image_short_row.dat", time, *iq(time, -if_hz, 0.02, 1.0, 0.02))
    with open(folder / "image_short_row.dat", "a") as out:
        out.write(f" {0.71e-6: .8e} {0.0: .8e}\n")


def conversion_cases(folder, corner_hz=13e6, gain_db=13.4):
    """Tones through a single pole at 13 MHz; the 3 dB point against 2 MHz is sqrt(13^2 + 2 * 2^2) MHz."""
    window_s = 0.5e-6
    tones = [2e6, 4e6, 8e6, 12e6, 16e6, 20e6, 24e6, 30e6]
    time = np.linspace(0, SETTLE_S + window_s, 6000)
    i_wave = np.zeros_like(time)
    q_wave = np.zeros_like(time)
    for index, tone in enumerate(tones):
        amplitude = HALF_SOURCE_V * 10 ** (gain_db / 20) / math.hypot(1, tone / corner_hz)
        phase = 2 * math.pi * tone * time - math.atan(tone / corner_hz) + index
        i_wave += amplitude * np.cos(phase)
        q_wave += amplitude * np.sin(phase)
    settings(folder / "conversion.txt", **{f"if_hz_{n + 1}": tone for n, tone in enumerate(tones)},
             settle_s=SETTLE_S, window_s=window_s, half_source_v=HALF_SOURCE_V)
    write(folder / "conversion.dat", time, i_wave, q_wave)


def psrr_cases(folder):
    """Gain 4.7 in both channels; 0.83 mV of ripple on one channel and none on the other gives 35.06 dB."""
    window_s, if_hz, ripple_hz = 1e-6, 4e6, 1e6
    time = np.linspace(0, SETTLE_S + window_s, 3000)
    settings(folder / "psrr.txt", if_hz=if_hz, ripple_hz=ripple_hz, settle_s=SETTLE_S, window_s=window_s,
             half_source_v=HALF_SOURCE_V)
    tone = 4.7 * HALF_SOURCE_V
    supply = 1.8 + 0.01 * np.sin(2 * math.pi * ripple_hz * time)
    ripple = 0.83e-3 * np.sin(2 * math.pi * ripple_hz * time + 0.4)
    i_wave = tone * np.cos(2 * math.pi * if_hz * time)
    q_wave = tone * np.sin(2 * math.pi * if_hz * time)
    write(folder / "ripple_on_q.dat", time, i_wave, q_wave + ripple, supply)
    write(folder / "ripple_on_i.dat", time, i_wave + ripple, q_wave, supply)
    write(folder / "no_tone.dat", time, ripple, ripple, supply)


for name, make in (("irr", irr_cases), ("conversion", conversion_cases), ("psrr", psrr_cases)):
    (HERE / name).mkdir(exist_ok=True)
    make(HERE / name)
    print(f"wrote {name}:", ", ".join(sorted(path.name for path in (HERE / name).iterdir())))
