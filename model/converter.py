"""Unit currents, the static transfer, INL and DNL at a yield, and the spectrum of a sine."""
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from model import ModelError
from netlist import NetlistError, slots

N = 16                       # the array's side
TOP = slots.TOPS[N]
ARRAY = slots.ARRAYS[N].netlist

# ---- CONVERTER
FULL = 255
UNITS = 256                  # the spare included
R_LOAD = 25.0                # ohm per side
F_CLOCK = 200e6
PERIOD_NS = 1e9 / F_CLOCK

# ---- GRADIENTS (the specification's; sizing/array_map.py takes the same for the slot map)
LINEAR = 0.01                # across the 16 pitches of a side, at any angle
QUADRATIC = 0.005            # centre to the corner unit's centre, either sign
ANGLES = 36                  # linear gradient every 10 degrees

# ---- AVDD DROP (hand estimate, docs/design/layout.md): fed at one end of the array's height, the
# worse of the two feeds that note gives; each half-row from the centre column
DROP_HEIGHT_MV = 0.33        # one end to the other
DROP_ROW_MV = 0.03           # centre column to the row's end

# ---- YIELD AND SPECTRUM
YIELD = 0.997
ARRAYS = 10000               # model arrays for INL and DNL; docs/design/model.md: seed to seed
SPECTRUM_ARRAYS = 2000       # the first of them, for SFDR
SEED = 1
RECORD = 4096                # samples, coherent
CYCLES = 205                 # 205 / 4096 x 200 MHz = 10.01 MHz, odd and prime to the record
CHUNK = 200                  # arrays at a time


@dataclass(frozen=True)
class Blocks:
    """Figures of the block benches at one corner and seed (model/bench.py)."""
    sigma_pct: float            # sigma(I)/I of one unit
    rout_mohm: float            # one unit and its switch on, output at 150 mV
    drop_pct_per_mv: float      # unit current lost per mV less avdd at its source
    glitch_on_lsb_ns: float     # net area per unit switched to outp, differential LSB x ns
    glitch_off_lsb_ns: float    # the same per unit switched away from outp

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"block figure {f.name} is {value!r}, not a finite number")
        if not 0 <= self.sigma_pct < 20:
            raise ModelError(f"sigma_pct {self.sigma_pct} lies outside 0 to 20%")
        if not self.rout_mohm > 0:
            raise ModelError(f"rout_mohm {self.rout_mohm} is not positive")
        if not 0 <= self.drop_pct_per_mv < 10:
            raise ModelError(f"drop_pct_per_mv {self.drop_pct_per_mv} lies outside 0 to 10 %/mV")
        for name in ("glitch_on_lsb_ns", "glitch_off_lsb_ns"):
            if abs(getattr(self, name)) > 10:
                raise ModelError(f"{name} {getattr(self, name)} exceeds 10 LSB*ns per unit")

    @classmethod
    def from_figures(cls, figures):
        """From {name: value}; a missing name raises ModelError, extra names are ignored."""
        missing = [f.name for f in fields(cls) if f.name not in figures]
        if missing:
            raise ModelError(f"block figures missing: {', '.join(missing)}")
        return cls(**{f.name: figures[f.name] for f in fields(cls)})


def endpoint_inl_dnl(outputs):
    """INL and DNL (LSB) of outputs[..., code] for codes 0..255, against the endpoint line
    (as measure.static.dnl_inl, over the last axis)."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape[-1] != FULL + 1:
        raise ModelError(f"{outputs.shape[-1]} codes, not {FULL + 1}")
    zero = outputs[..., :1]
    lsb = (outputs[..., -1:] - zero) / FULL
    if not np.all(lsb > 0):
        raise ModelError("an endpoint line does not rise")
    inl = (outputs - zero) / lsb - np.arange(FULL + 1)
    dnl = np.concatenate((np.zeros_like(zero), np.diff(outputs, axis=-1) / lsb - 1.0), axis=-1)
    return inl, dnl


class Converter:
    """Places, slots and switching order of the converter, read from its netlists."""

    def __init__(self, top_text, array_text):
        try:
            split = slots.split(top_text, array_text, N)
        except NetlistError as error:
            raise ModelError(f"can't read the netlists: {error}") from error
        segments, bits, places = split.segments, split.bits, split.places
        self.ports = list(split.ports)
        self.weights = np.array([split.weights[p] for p in self.ports])
        # the codes' split follows from the numbers of switches; the slots' weights are what the
        # netlists wire (a slot of the wrong weight is an error of the transfer, not of the model)
        seg_w = split.segment_units
        if self.weights.sum() != UNITS or split.full != FULL:
            raise ModelError(f"{len(segments)} segments, {len(bits)} bits and {self.weights.sum()} units do not make "
                             f"codes 0..{FULL} of {UNITS} units")
        # units, row by row: their places in pitches from the centre (x right, y up) and their ports
        cells = sorted(places)
        self.u = np.array([c - (N - 1) / 2 for _, c in cells], dtype=float)
        self.v = np.array([(N - 1) / 2 - r for r, _ in cells], dtype=float)
        self.rows = np.array([r for r, _ in cells])
        self.cols = np.array([c for _, c in cells])
        index = {p: k for k, p in enumerate(self.ports)}
        self.port_of_unit = np.array([index[f"cs{places[cell]}"] for cell in cells])
        self.gather = np.zeros((len(cells), len(self.ports)))          # unit -> its port
        self.gather[np.arange(len(cells)), self.port_of_unit] = 1.0
        # on[code, port]: the first code // 16 segments in the switching order, and the bits of code % 16
        codes = np.arange(FULL + 1)
        self.on = np.zeros((FULL + 1, len(self.ports)))
        for k in range(len(segments)):
            self.on[:, k] = codes // seg_w > k
        for j in range(len(bits)):
            self.on[:, len(segments) + j] = (codes % seg_w) >> j & 1
        self.segments, self.seg_w = len(segments), seg_w
        self.units_on = self.on @ self.weights          # n of each code: the units on outp

    @classmethod
    def from_files(cls, top=TOP, array=ARRAY):
        try:
            return cls(Path(top).read_text(), Path(array).read_text())
        except OSError as error:
            raise ModelError(f"can't read a netlist: {error}") from error

    # ---- SYSTEMATIC ERRORS: relative unit current, one row a pattern
    def gradient(self, angle, linear=LINEAR, quadratic=QUADRATIC):
        rho2 = self.u ** 2 + self.v ** 2
        corner2 = 2 * ((N - 1) / 2) ** 2
        lin = linear / N * (self.u * math.cos(angle) + self.v * math.sin(angle))
        return lin + quadratic * (rho2 - rho2.mean()) / corner2

    def drop(self, pct_per_mv, fed_at_top):
        """-(%/mV) x the avdd drop at each unit: D (2s - s^2) from a feed, uniform draw along a line."""
        s = (self.rows + 0.5) / N if fed_at_top else (N - 0.5 - self.rows) / N
        w = np.abs(self.cols - (N - 1) / 2) / (N / 2)
        mv = DROP_HEIGHT_MV * (2 * s - s ** 2) + DROP_ROW_MV * (2 * w - w ** 2)
        return -pct_per_mv / 100 * mv

    def patterns(self, pct_per_mv, angles=ANGLES):
        """Every systematic case whose worst the yield takes: gradient angle, quadratic sign, feed end."""
        rows = []
        for k in range(angles):
            for sign in (1, -1):
                for top in (True, False):
                    rows.append(self.gradient(2 * math.pi * k / angles, quadratic=sign * QUADRATIC)
                                + self.drop(pct_per_mv, top))
        return np.array(rows)

    # ---- STATIC TRANSFER
    def outputs(self, currents, rout_mohm, side="diff"):
        """Output of every code for unit currents[..., unit] (in units of one unit): each side's
        25 ohm load against the conductance of the units on it,
            V = R I_side / (1 + n_side R / Rout),
        and the differential output Vp - Vn (units of R x one unit current)."""
        return self.transfer(np.asarray(currents, dtype=float) @ self.gather, rout_mohm, side)

    def transfer(self, ports, rout_mohm, side="diff"):
        """As outputs, from the currents of the ports (slots, bits, spare) in self.ports' order."""
        eps = 0.0 if math.isinf(rout_mohm) else R_LOAD / (rout_mohm * 1e6)
        # outp of code 16 s + m: the first s segments in the switching order, and the bits of m
        seg, bits = ports[..., :self.segments], ports[..., self.segments:-1]
        running = np.concatenate((np.zeros_like(seg[..., :1]), np.cumsum(seg, axis=-1)), axis=-1)
        on_p = (running[..., :, None] + (bits @ self.on[:self.seg_w, self.segments:-1].T)[..., None, :])
        on_p = on_p.reshape(ports.shape[:-1] + (FULL + 1,))
        on_n = ports.sum(axis=-1, keepdims=True) - on_p
        vp = on_p / (1 + self.units_on * eps)
        vn = on_n / (1 + (UNITS - self.units_on) * eps)
        return {"diff": vp - vn, "outp": vp, "outn": vn}[side]

    # ---- YIELD
    def yield_figures(self, blocks, arrays=ARRAYS, seed=SEED, keep=0, patterns=None):
        """99.7% figures of the worst INL and DNL over the systematic cases (self.patterns, unless
        given), per drawn array; the first `keep` arrays' draws are returned for the spectrum."""
        rng = np.random.default_rng(seed)
        pats = self.patterns(blocks.drop_pct_per_mv) if patterns is None else np.asarray(patterns, dtype=float)
        pat_ports = pats @ self.gather
        inl, dnl, worst_case, kept = [], [], [], []
        for start in range(0, arrays, CHUNK):
            n = min(CHUNK, arrays - start)
            drawn = blocks.sigma_pct / 100 * rng.standard_normal((n, 1, len(self.u)))
            if start < keep:
                kept.append(drawn[:keep - start, 0])
            out = self.transfer((1.0 + drawn) @ self.gather + pat_ports[None, :, :], blocks.rout_mohm)
            i, d = endpoint_inl_dnl(out)
            i_max = np.abs(i).max(axis=-1)
            inl.append(i_max.max(axis=-1))
            dnl.append(np.abs(d).max(axis=-1).max(axis=-1))
            worst_case.append(i_max.argmax(axis=-1))
        inl, dnl = np.concatenate(inl), np.concatenate(dnl)
        return {"inl_lsb": float(np.quantile(inl, YIELD)), "dnl_lsb": float(np.quantile(dnl, YIELD)),
                "inl_median_lsb": float(np.median(inl)), "dnl_median_lsb": float(np.median(dnl)),
                "worst_case": np.concatenate(worst_case), "patterns": pats,
                "drawn": np.concatenate(kept) if kept else np.zeros((0, len(self.u)))}

    # ---- GLITCH AND SPECTRUM
    def glitch(self, codes, on_lsb_ns, off_lsb_ns):
        """Net glitch area (LSB x ns) of each transition into codes[n] from codes[n - 1] (the record
        repeats): units switched to outp times the area of one, plus units switched away."""
        codes = np.asarray(codes)
        now, before = self.on[codes], self.on[np.roll(codes, 1)]
        turned_on = (now * (1 - before)) @ self.weights
        turned_off = ((1 - now) * before) @ self.weights
        return turned_on * on_lsb_ns + turned_off * off_lsb_ns

    def sfdr_figures(self, blocks, drawn, worst_case, patterns):
        """SFDR of a 10 MHz full-scale sine for each array (its unit draws `drawn`, its worst case)."""
        codes = sine_codes()
        glitch = self.glitch(codes, blocks.glitch_on_lsb_ns, blocks.glitch_off_lsb_ns)
        out = []
        for k in range(len(drawn)):
            levels = self.outputs(1.0 + drawn[k] + patterns[worst_case[k]], blocks.rout_mohm)
            lsb = (levels[-1] - levels[0]) / FULL
            out.append(sfdr_dbc((levels[codes] - levels[0]) / lsb, glitch))
        return np.array(out)

    def figures(self, blocks, arrays=ARRAYS, spectrum_arrays=SPECTRUM_ARRAYS, seed=SEED):
        """The model bench's figures: INL and DNL at 99.7% yield, SFDR at 99.7% yield."""
        if not 0 < spectrum_arrays <= arrays:
            raise ModelError(f"{spectrum_arrays} spectrum arrays of {arrays}")
        found = self.yield_figures(blocks, arrays, seed, keep=spectrum_arrays)
        sfdr = self.sfdr_figures(blocks, found["drawn"], found["worst_case"], found["patterns"])
        carry = self.glitch(np.array([127, 128]), blocks.glitch_on_lsb_ns, blocks.glitch_off_lsb_ns)[1]
        return {"inl_lsb": found["inl_lsb"], "dnl_lsb": found["dnl_lsb"], "sfdr_dbc": float(np.quantile(sfdr, 1 - YIELD)),
                "inl_median_lsb": found["inl_median_lsb"], "dnl_median_lsb": found["dnl_median_lsb"],
                "sfdr_median_dbc": float(np.median(sfdr)), "glitch_carry_lsb_ns": float(carry)}

    def median_spectrum(self, blocks, arrays=SPECTRUM_ARRAYS, seed=SEED):
        """(f in Hz, dBc) of the 10 MHz sine from the array whose SFDR is the median of the first
        `arrays` draws (the datasheet's curve)."""
        found = self.yield_figures(blocks, arrays, seed, keep=arrays)
        sfdr = self.sfdr_figures(blocks, found["drawn"], found["worst_case"], found["patterns"])
        k = int(np.argsort(sfdr)[len(sfdr) // 2])
        codes = sine_codes()
        levels = self.outputs(1.0 + found["drawn"][k] + found["patterns"][found["worst_case"][k]], blocks.rout_mohm)
        lsb = (levels[-1] - levels[0]) / FULL
        mag = spectrum((levels[codes] - levels[0]) / lsb,
                       self.glitch(codes, blocks.glitch_on_lsb_ns, blocks.glitch_off_lsb_ns))
        freq = np.arange(mag.size) / (codes.size * PERIOD_NS * 1e-9)
        return freq[1:], 20 * np.log10(np.maximum(mag[1:], 1e-30) / mag[CYCLES])


def sine_codes(cycles=CYCLES, record=RECORD):
    """Codes of a full-scale sine, `cycles` periods in `record` samples."""
    n = np.arange(record)
    return np.clip(np.floor(FULL / 2 * (1 + np.sin(2 * np.pi * cycles * n / record)) + 0.5), 0, FULL).astype(int)


def spectrum(samples, glitch_lsb_ns, period_ns=PERIOD_NS):
    """|Y(f)| at the record's bins 0..record/2 of the held samples (LSB, each held one period) plus
    each transition's glitch as an impulse of its area (LSB x ns) at the sample's start:
        Y(f_k) = T sinc(f_k T) exp(-j pi f_k T) DFT(samples)_k + DFT(glitch)_k."""
    samples = np.asarray(samples, dtype=float)
    glitch = np.asarray(glitch_lsb_ns, dtype=float)
    if samples.ndim != 1 or glitch.shape != samples.shape or samples.size < 8:
        raise ModelError("samples and glitch areas must be one record each, of equal length")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(glitch))):
        raise ModelError("a sample or a glitch area is not finite")
    x = np.arange(samples.size // 2 + 1) / samples.size          # f / f_clock
    held = period_ns * np.sinc(x) * np.exp(-1j * np.pi * x) * np.fft.rfft(samples)
    return np.abs(held + np.fft.rfft(glitch))


def sfdr_dbc(samples, glitch_lsb_ns, cycles=CYCLES):
    """Carrier (bin `cycles`) over the largest other bin from 1 to the record's half, in dB."""
    mag = spectrum(samples, glitch_lsb_ns)
    if not 0 < cycles < mag.size - 1:
        raise ModelError(f"the tone's bin {cycles} lies outside the record's first Nyquist zone")
    spurs = np.delete(mag[1:], cycles - 1)
    if not mag[cycles] > 0 or not spurs.max() > 0:
        raise ModelError("no carrier, or a spectrum without any spur")
    return float(20 * math.log10(mag[cycles] / spurs.max()))
