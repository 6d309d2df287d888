"""Runs the real-number model of the stage in Icarus Verilog."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl/pilot_ring_control.sv", ROOT / "rtl/model/pilot_ring_model.sv",
           ROOT / "benches/model_tb.sv"]

# Whole-stage bench timing: CLK rises at 2.5 + 5 k ns and RESET_N at 20 ns. The sampling edge
# of the first conversion comes 25 ns after the first CLK edge that follows a release.
CLOCK_NS = 5.0
FIRST_EDGE_NS = 2.5
RELEASE_NS = 20.0
RELEASE_TO_SAMPLE_NS = 25.0
CONVERSION_NS = 40.0
ACQUIRE_NS = 10.0
CURVE_NS = 2.0
GRID_NS = 0.001

LINE = re.compile(r"^conversion (\d+) (\S+) (-?\d+) (\d+) (\S+)$")


@dataclass
class Conversion:
    index: int
    vin_sampled: float
    d: int
    code: int
    residue: float


def sample_edges(conversions, release_ns=RELEASE_NS):
    """CLK edges (ns) on which the conversions after a release sample, 47.5 + 40 n after RESET_N."""
    first_edge = FIRST_EDGE_NS + CLOCK_NS * np.floor((release_ns - FIRST_EDGE_NS) / CLOCK_NS + 1)
    return first_edge + RELEASE_TO_SAMPLE_NS + CONVERSION_NS * np.arange(conversions)


def parameter(parameters, name):
    """One number of a model parameter file."""
    found = []
    for line in Path(parameters).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            found.append(fields)
    if len(found) != 1 or len(found[0]) != 2:
        raise ValueError(f"{parameters}: {name} must be given exactly once, with one value")
    return float(found[0][1])


def waveform_points(waveform):
    """Checked (time_ns, volts) points as two arrays, times non-decreasing."""
    points = np.asarray(waveform, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] == 0:
        raise ValueError("the waveform must be a list of (time_ns, volts) points")
    if not np.all(np.isfinite(points)):
        raise ValueError("the waveform holds a value that is not a number")
    times, volts = points[:, 0], points[:, 1]
    if times[0] < 0 or np.any(np.diff(times) < 0):
        raise ValueError("the waveform's times must start at 0 or later and never go back")
    return times, volts


def waveform_at(times, volts, instants):
    """The waveform, linear between its points and held beyond them, at the given instants.

    At a time that two points share, the later point's value holds, as it does in the
    testbench's staircase.
    """
    instants = np.asarray(instants, dtype=float)
    after = np.searchsorted(times, instants, side="right")
    last = np.clip(after - 1, 0, times.size - 1)
    following = np.clip(after, 0, times.size - 1)
    span = times[following] - times[last]
    fraction = np.divide(instants - times[last], span, out=np.zeros_like(instants), where=span > 0)
    values = volts[last] + fraction * (volts[following] - volts[last])
    values[after == 0] = volts[0]
    return values


def second_difference(waveform, instants):
    """The waveform's second difference in V/ns2 at each instant, taken as the model takes it,
    from the instant and the points CURVE_NS and twice CURVE_NS before it."""
    times, volts = waveform_points(waveform)
    instants = np.asarray(instants, dtype=float)
    values = [waveform_at(times, volts, instants - k * CURVE_NS) for k in range(3)]
    return (values[0] - 2 * values[1] + values[2]) / CURVE_NS ** 2


def backward_slope(waveform, instants):
    """The waveform's slope in V/ns at each instant, taken as the model takes it, by the
    one-sided three-point difference over the instant and the points CURVE_NS and twice
    CURVE_NS before it."""
    times, volts = waveform_points(waveform)
    instants = np.asarray(instants, dtype=float)
    values = [waveform_at(times, volts, instants - k * CURVE_NS) for k in range(3)]
    return (3 * values[0] - 4 * values[1] + values[2]) / (2 * CURVE_NS)


def write_points(path, parameters, waveform, conversions, sleep=None):
    """Writes the testbench's updates of vin.

    The model holds vin between updates, so the runner adds an update at every instant that
    the model reads (each sampling instant, 2, 4 and 10 ns before it), on the 1 ps grid at or just
    before it, where the staircase then equals the waveform. With a sleep, the instants of
    both releases are added over the whole run, since an update that is not read does no harm.
    """
    times, volts = waveform_points(waveform)
    delay = parameter(parameters, "sample_delay_ns")
    edges = [sample_edges(conversions + 1)]
    if sleep is not None:
        edges.append(sample_edges(conversions + 1, sleep[1]))
    sampling = np.concatenate(edges) - delay
    read = np.concatenate([sampling, sampling - CURVE_NS, sampling - 2 * CURVE_NS,
                           sampling - ACQUIRE_NS])
    read = np.floor(read[read >= 0] / GRID_NS + 1e-6) * GRID_NS
    grid = np.round(times / GRID_NS) * GRID_NS
    update_times = np.unique(np.concatenate([[0.0], grid, read]))
    update_values = waveform_at(times, volts, update_times)
    with open(path, "w") as file:
        for time_ns, value in zip(update_times, update_values):
            file.write(f"{time_ns:.3f} {value:.12g}\n")


def parse_conversions(text, conversions):
    """Conversions from the testbench's output, which must hold exactly the lines asked for."""
    found = []
    for line in text.splitlines():
        if not line.startswith("conversion"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled conversion line: {line!r}")
        index, vin, d, code, residue = match.groups()
        try:
            conversion = Conversion(int(index), float(vin), int(d), int(code), float(residue))
        except ValueError as error:
            raise ValueError(f"garbled conversion line: {line!r}") from error
        if not (np.isfinite(conversion.vin_sampled) and np.isfinite(conversion.residue)):
            raise ValueError(f"conversion line with a value that is not a number: {line!r}")
        if conversion.index != len(found):
            raise ValueError(f"conversion {conversion.index} where {len(found)} was expected")
        found.append(conversion)
    if len(found) != conversions:
        raise ValueError(f"the model ran {len(found)} of {conversions} conversions")
    return found


def run_model(parameters, folder, waveform, conversions, seed=1, sleep=None):
    """Runs the model on a vin waveform and returns its conversions.

    The waveform is a list of (time_ns, volts) points, linear between points. A sleep of
    (from_ns, until_ns) asserts PD once more in that span. The conversion it cuts short
    prints no line, so the indices run on over it. Raises RuntimeError when Icarus fails to
    compile or the run stops with an error, and ValueError on garbled output or fewer
    conversions than asked.
    """
    parameters = Path(parameters).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if conversions < 1:
        raise ValueError("at least one conversion must be asked for")
    points = folder / "vin.points"
    write_points(points, parameters, waveform, conversions, sleep)
    sleep_arguments = []
    if sleep is not None:
        start, end = map(float, sleep)
        if not RELEASE_NS < start < end:
            raise ValueError(f"a sleep from {start} to {end} ns must follow the release at 20 ns")
        sleep_arguments = [f"+sleep_from={start}", f"+sleep_until={end}"]

    image = folder / "model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "model_tb",
                       f'-DMODEL_PARAMETERS="{parameters}"', f"-Pmodel_tb.SEED={int(seed)}",
                       *map(str, SOURCES)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image), f"+points={points.resolve()}",
                          f"+conversions={int(conversions)}", *sleep_arguments],
                         capture_output=True, text=True, timeout=600, cwd=folder)
    output = ran.stdout + ran.stderr
    (folder / "model.log").write_text(output)
    if ran.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", output):
        raise RuntimeError(f"the model run failed:\n{output[-2000:]}")
    return parse_conversions(ran.stdout, conversions)
