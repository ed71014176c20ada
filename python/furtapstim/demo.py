import re
import sys
from pathlib import Path

from furtapstim import ciff

FIGURES = ("sndr_db", "tone_vpp")
# peak of the -3 dBFS tone's samples against the full-scale code
TONE_FRACTION = ciff.sine_amplitude_code(-3.0) / (1 << 16) * ciff.TABLE_PEAK / (1 << 15)


def bench_figures(log):
    """The figures that the model bench printed, from its command.log."""
    log = Path(log)
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing; the model bench did not run")
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text()):
        try:
            values[name] = float(value)
        except ValueError:
            raise SystemExit(f"error: {log}: {name} is not a number: {value!r}") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"error: {log} has no {', '.join(missing)}; the model bench failed")
    return values


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m furtapstim.demo MODEL_RUN_FOLDER")
    values = bench_figures(Path(arguments[0]) / "command.log")
    level = values["tone_vpp"]
    print(f"model, -3 dBFS tone at tt: in-band SNDR {values['sndr_db']:.1f} dB, "
          f"output level {level:.4f} Vpp, full scale {level / TONE_FRACTION:.4f} Vpp at the middle trim code")


if __name__ == "__main__":
    main(sys.argv[1:])
