"""Per-conversion checks of the whole stage."""

from dataclasses import dataclass

import numpy as np

from .settling import value_at


def crossings(time, signal, level, rising=True):
    """Times at which a waveform crosses a level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * s0 / (s0 - s1)


def first_after(edges, instant, within):
    """The first edge after an instant, which must come within the given time of it."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > instant]
    if later.size == 0 or later[0] - instant > within:
        raise ValueError(f"no edge within {within * 1e9:g} ns after {instant * 1e9:.2f} ns")
    return float(later[0])


def thermometer_ok(bits):
    """True when the comparator bits, lowest threshold first, hold no bubble."""
    return all(low >= high for low, high in zip(bits, bits[1:]))


@dataclass
class Conversion:
    sample_time: float
    amplify_start: float
    input_v: float
    residue_v: float
    common_mode_v: float
    bits: tuple
    bits_late: tuple
    code: int

    @property
    def decision(self):
        return sum(self.bits) - 3

    def ideal_residue(self, vref):
        return 4 * self.input_v - self.decision * vref

    def out_of_range(self, vref, gain_error=0.0):
        """True when the residue lies beyond +-Vref by more than gain_error of its ideal value.

        A full-scale input puts the ideal residue at Vref itself, so a stage
        whose gain is high by the allowed error lands just outside.
        """
        return abs(self.residue_v) > vref + gain_error * abs(self.ideal_residue(vref))

    def faults(self, vref, tolerance=None, gain_error=0.0):
        """Reasons this conversion is bad, empty when it is good.

        With a tolerance, the residue must also lie within it of the ideal
        residue of the input at the sampling edge, which only holds for an
        input that is still at that edge.
        """
        found = []
        if not thermometer_ok(self.bits):
            found.append("bubble")
        if self.bits != self.bits_late:
            found.append("decision moved in P2")
        if self.code != sum(self.bits):
            found.append(f"code {self.code} against {sum(self.bits)} decisions")
        if self.out_of_range(vref, gain_error):
            found.append(f"residue {self.residue_v * 1e3:.1f} mV out of range")
        if tolerance is not None and abs(self.residue_v - self.ideal_residue(vref)) > tolerance:
            found.append(f"residue {self.residue_v * 1e3:.1f} mV, "
                         f"ideal {self.ideal_residue(vref) * 1e3:.1f} mV")
        return found


# vector names of the whole stage (pilot_ring as XDUT) and of the residue path (residue_stage
# as XSTAGE, its decisions driven from the bench's nodes d1 to d6)
WHOLE_STAGE = {"p2": "v(xdut.p2)", "p1e": "v(xdut.p1e)", "decision": "v(xdut.d{})", "code": "v(code{})"}
RESIDUE_PATH = {"p2": "v(xstage.p2)", "p1e": "v(xstage.p1e)", "decision": "v(d{})",
                "code": "v(xstage.code{})"}


def read_conversions(plot, vdd, settle_ns, code_ns, bits_ns=(1.0, 19.5), input_lead_ns=1.0,
                     nodes=WHOLE_STAGE):
    """Cuts a stage transient (nodes names its vectors) into conversions at the rising edges of P2.

    Each conversion takes its input input_lead_ns before the P1E edge before P2
    (the opening switches kick the pins at the edge itself), its residue
    settle_ns into P2, its comparator bits at both instants of bits_ns and
    its CODE code_ns after P2 rises.
    """
    time = plot["time"]
    half = vdd / 2
    starts = crossings(time, plot[nodes["p2"]], half, rising=True)
    samples = crossings(time, plot[nodes["p1e"]], half, rising=False)
    result = []
    for start in starts:
        before = samples[samples < start]
        if before.size == 0:
            continue
        sample = before[-1]
        read = start + settle_ns * 1e-9
        if read > time[-1] or start + max(bits_ns + (code_ns,)) * 1e-9 > time[-1]:
            break
        bits = tuple(int(value_at(time, plot[nodes["decision"].format(k)], start + bits_ns[0] * 1e-9)
                         > half) for k in range(1, 7))
        late = tuple(int(value_at(time, plot[nodes["decision"].format(k)], start + bits_ns[1] * 1e-9)
                         > half) for k in range(1, 7))
        code = sum(int(value_at(time, plot[nodes["code"].format(k)], start + code_ns * 1e-9) > half)
                   << k for k in range(3))
        outp = value_at(time, plot["v(outp)"], read)
        outn = value_at(time, plot["v(outn)"], read)
        result.append(Conversion(
            sample_time=sample,
            amplify_start=start,
            input_v=(value_at(time, plot["v(inp)"], sample - input_lead_ns * 1e-9)
                     - value_at(time, plot["v(inn)"], sample - input_lead_ns * 1e-9)),
            residue_v=outp - outn,
            common_mode_v=(outp + outn) / 2,
            bits=bits,
            bits_late=late,
            code=code,
        ))
    return result


def average_power(plot, sources, begin, end):
    """Average power delivered by the named voltage sources between two instants.

    sources maps a branch vector such as 'i(vdd)' to its voltage. ngspice gives
    a source's current flowing into its positive node, so delivered power is
    minus voltage times current.
    """
    time = plot["time"]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise ValueError("power window holds fewer than two points")
    total = 0.0
    for branch, volts in sources.items():
        current = plot[branch]
        total += -volts * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return total


def integral(time, signal, begin, end):
    """Trapezoidal integral of a waveform from begin to end, with the waveform
    interpolated at both instants, so a window need not fall on time points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s is empty or outside the run")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    return float(np.trapezoid(np.interp(points, time, signal), points))
