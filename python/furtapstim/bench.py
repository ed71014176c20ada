import os
import re
import shutil
import subprocess
from pathlib import Path

from furtapstim.records import TAP_RESET, cycle_samples, read_wrdata, with_reset_history
from furtapstim.trimlines import code_sources, pin_lines, thermometer

ROOT = Path(__file__).resolve().parents[2]
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|mismatched xspice", re.I | re.M)


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


class Corner:
    """What signoff passes to a command bench, and the files every deck includes."""

    def __init__(self):
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.name = setting("SIGNOFF_CORNER")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        # The kit's standard cells come in the header, from the configuration's [spice] include.
        if "sky130_fd_sc_hd.spice" not in self.header.read_text():
            raise BenchError(f"{self.header} does not include the kit's standard cells")
        self.includes = "\n".join(f'.include "{path}"' for path in (self.header, self.netlist))


STEADY = """vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd irefin 10u
vcm vcmin 0 0.9"""



def reset_state_ic():
    """Operating point with the tap pins at the tap register's reset value, so the output starts at mid-scale."""
    return ".ic " + " ".join(f"v(tap{k})={{vdd * {(TAP_RESET >> k) & 1}}}" for k in range(16))


def dac_deck(corner, title, image, body, trim_code=31, options="klu", sources=STEADY, reset_end="17.5n",
             reset_state=False):
    """Whole DAC with the stimulus logic in d_cosim, as the transient decks use it.

    With reset_state the operating point holds the tap register's reset value and reset
    falls 50 ps into the run. Otherwise every tap is low at the operating point (minus full
    scale) until the first clock edge resets the register.
    """
    vvp = ROOT / "build" / "cosim" / f"{image}.vvp"
    if not vvp.is_file():
        raise BenchError(f"missing {vvp}: run make cosim")
    # ngspice lowercases sim_args, so a path with capitals loses its image. The deck
    # names a copy in its own folder instead, which a later make cannot rewrite either.
    image_copy = f"stim_{image.lower()}.vvp"
    shutil.copyfile(vvp, corner.folder / image_copy)
    fixture = (ROOT / "benches" / "stim_fixture.sp").read_text()
    fixture = fixture.replace(".include trim_code.sp", f'.include "{ROOT / "benches" / "trim_code.sp"}"')
    return f"""{title}
{corner.includes}
.include "{ROOT / 'spice' / 'fts_dac.spice'}"
.option {options}
.param tcode = {trim_code}
.param reset_end = {reset_end}
.param reset_state = {int(reset_state)}
{fixture}
{reset_state_ic() if reset_state else ""}
.model stim d_cosim simulation="ivlng" sim_args=["{image_copy}"]

* SUPPLIES, REFERENCE AND COMMON MODE
{sources}
rref vdd irefin 10meg
rirf irefin iref 1k
rcm vcmin vcm 1k

xdut vdd 0 iref settle clk
{pin_lines()}
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vcm outp outn fts_dac
cloadp outp 0 10p
cloadn outn 0 10p

{body}
.end
"""


def run(corner, name, deck, minutes=20):
    """Run one deck in the bench's folder; any ngspice error fails the bench."""
    return run_in(corner.folder, name, deck, minutes)


def run_in(folder, name, deck, minutes=20):
    """Run one deck in a folder and return its log; any ngspice error raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := ERRORS.search(log)):
        reason = found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return log


def echoed(log, prefix, names):
    """Values that a deck echoed as 'PREFIXname = value', each of the names exactly once."""
    values = {}
    for line in log.splitlines():
        key, separator, value = line.partition(" = ")
        if separator and key.startswith(prefix):
            values.setdefault(key[len(prefix):], []).append(value)
    if sorted(values) != sorted(names) or any(len(found) != 1 for found in values.values()):
        raise BenchError(f"the deck echoed {sorted(values)}, not {sorted(names)} once each")
    try:
        return {key: float(found[0]) for key, found in values.items()}
    except ValueError as error:
        raise BenchError(f"the deck echoed a value that is not a number ({error})") from None


def table(corner, name):
    return read_wrdata(corner.folder / name)


def trim_sources(trim_code):
    """The bias block's trim lines at a code, as the logic would decode it."""
    try:
        thermometer(trim_code)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return f".param tcode = {trim_code}\n" + code_sources()


def static_deck(corner, title, control, option, trim_code=31, settle="0", taps="0", sources=""):
    """Whole DAC at DC with steady supplies, the clock low and every tap pin through 100 ohm to one node."""
    pins = " ".join(f"tap{k}" for k in range(15, -1, -1))
    return f"""{title}
{corner.includes}
.include "{ROOT / 'spice' / 'fts_dac.spice'}"
.option {option}
vdd vdd 0 {{vdd}}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vcm vcmin 0 0.9
rcm vcmin vcm 1k
{trim_sources(trim_code)}
rsettle {settle} settle 1k
vclk clk 0 0
{sources}
""" + "\n".join(f"rtap{k} {taps} tap{k} 100" for k in range(16)) + f"""
xdut vdd 0 iref settle clk
{pin_lines()}
+ {pins}
+ vcm outp outn fts_dac
.control
{control}
.endc
.end
"""


def static_full_scale(corner, trim_code=31):
    """I_tot * R_f from two DC points with every tap to one side, the latches held transparent."""
    control = """op
let high = v(outp) - v(outn)
echo "static_high = $&high"
alter vtap dc = 0
op
let low = v(outp) - v(outn)
echo "static_low = $&low"
"""
    deck = static_deck(corner, "static full scale", control.strip(), "reltol=1e-6", trim_code=trim_code,
                       taps="tapsrc", sources="vtap tapsrc 0 {vdd}")
    values = echoed(run(corner, f"static_{trim_code}", deck), "static_", ("high", "low"))
    return (values["high"] - values["low"]) / 2


def stream_record(corner, title, image, trim_code, cycles):
    """Whole DAC from the reset state for a number of cycles: the output and the tap[0] stream of each cycle.

    The first cycle holds the reset value, and the stream is led by the bits that left it there.
    """
    stop_us = (cycles + 1) * 0.01 + 0.005
    body = f"""* {image.upper()} AT TRIM CODE {trim_code}
.control
save v(outp) v(outn) v(tap0)
tran 5n {stop_us:.3f}u
linearize v(outp) v(outn) v(tap0)
set wr_singlescale
set wr_vecnames
wrdata {image}.txt v(outp) v(outn) v(tap0)
.endc"""
    run(corner, image, dac_deck(corner, title, image, body, trim_code=trim_code, reset_state=True), minutes=30)
    samples, bits = cycle_samples(corner.folder / f"{image}.txt", corner.vdd)
    return samples[1:], with_reset_history(bits[1:])
