"""The model's parameter file: one `name = number` a line, # for comments."""

import math
from pathlib import Path


class ModelError(Exception):
    """The model cannot give the figure asked for."""


# name, unit, what it is
PARAMETERS = [
    ("pd_pole_hz", "Hz", "photodiode's pole"),
    ("z_mid_ohm", "Ohm", "front end's transimpedance to the limiter output, mid-band"),
    ("f_low_hz", "Hz", "offset loop's low cutoff"),
    ("f_natural_hz", "Hz", "front end's complex pole pair, natural frequency"),
    ("q", "", "front end's complex pole pair, quality factor"),
    ("f_pole_hz", "Hz", "front end's two equal real poles"),
    ("noise_out_v", "V", "limiter output noise, rms, 1 kHz to 2 GHz, at 10 uA"),
    ("offset_v", "V", "buffer's threshold less the limiter's settled output, at the limiter"),
    ("delay_rise_s", "s", "buffer delay to a rising dout"),
    ("delay_fall_s", "s", "buffer delay to a falling dout"),
    ("swing_v", "V", "limiter output swing, peak to peak, that the buffer was driven with"),
]

NAMES = [name for name, _, _ in PARAMETERS]


def write_params(path, values, header=""):
    lines = [f"# {header}"] if header else []
    for name, unit, about in PARAMETERS:
        if name not in values:
            raise ModelError(f"parameter {name} was not found")
        lines.append(f"{name} = {values[name]:.9g}    # {about}{', ' + unit if unit else ''}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Every parameter, finite, once; anything else in the file is an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name not in NAMES:
            raise ModelError(f"{path}:{number}: not a parameter line: {line.strip()!r}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: {name} is {value}")
        values[name] = number_value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {' '.join(missing)}")
    return values
