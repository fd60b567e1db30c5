"""Behavioural model of the Abbisa sample-and-hold: held samples of a coherent tone.

The sinh transfer, the tracking through CH and the residue of charge and offset follow
the loop and error analysis of "A 24nW, 0.65-V, 74-dB SNDR, 83-dB DR, class-AB
current-mode sample and hold circuit" (sections III and IV). A fifth term is this cell's
own: G's common mode rises with the square of the signal and lags it through CMFB_G, and
when S2 opens it settles to its level, which scales the held current. Every parameter is
fitted from block simulations at one corner. Currents are per side unless named
differential (iod, iin); Vgd is the differential Gm2 input, Vgp - Vgn.
"""
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from measure.record import MeasureError
from measure.thd import thd_from_samples

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CELSIUS = 273.15
THD_1PCT_DB = -40.0


class ModelError(Exception):
    """A parameter set or a run that can not give a figure."""


@dataclass(frozen=True)
class Parameters:
    i0: float          # A, one sinh core device at zero G DM (Iq = 2*I0)
    n: float           # slope factor of the Gm2 core
    ch: float          # F, hold capacitor of one side
    v_e: float         # V, differential charge residue left at H when S2 opens
    v_os1: float       # V, Gm1 input offset, differential
    noise_loop: float  # V^2, variance of Vgd from .noise on the sampling state, whole band
    k_cm: float        # 1/V, relative change of I(X+) per volt of G common mode
    cm_quad: float     # V/A^2, rise of G's common mode with the square of the signal
    tau_cm: float      # s, lag of G's common mode behind its level (CMFB_G)
    temp_c: float      # C, corner temperature
    i_range: float     # A, largest |I(X+)| that the sinh fit covers

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"parameter {f.name} is not a finite number: {value!r}")

        # plausible ranges catch a unit slip or two parameters swapped
        checks = [("i0", 1e-12, 1e-6, "A"), ("n", 1.0, 8.0, ""), ("ch", 10e-15, 10e-12, "F"),
                  ("v_e", -10e-3, 10e-3, "V"), ("v_os1", -50e-3, 50e-3, "V"),
                  ("noise_loop", 0.0, 1e-3, "V^2"), ("k_cm", 1.0, 60.0, "1/V"),
                  ("cm_quad", -1e14, 1e14, "V/A^2"), ("tau_cm", 0.0, 1e-3, "s"),
                  ("temp_c", -60.0, 160.0, "C"),
                  ("i_range", 1e-10, 1e-5, "A")]
        for name, low, high, unit in checks:
            value = getattr(self, name)
            if not low <= value <= high:
                raise ModelError(f"parameter {name} = {value:g} {unit} lies outside its "
                                 f"plausible range {low:g}..{high:g} {unit}: a unit slip, "
                                 f"or swapped with another parameter?")

    @classmethod
    def from_mapping(cls, values):
        names = [f.name for f in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"missing parameter {', '.join(missing)}")
        unknown = [name for name in values if name not in names]
        if unknown:
            raise ModelError(f"unknown parameter {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})


# GM2 SINH TRANSFER

def thermal_voltage(temp_c):
    # UT = k*T/q
    return BOLTZMANN * (temp_c + CELSIUS) / ELECTRON


def sinh_current(vgd, p):
    # I(X+) = 2*I0*sinh(Vgd/(2*n*UT))
    return 2.0 * p.i0 * np.sinh(vgd / (2.0 * p.n * thermal_voltage(p.temp_c)))


def gate_voltage(current, p):
    # Vgd = 2*n*UT*asinh(I/(2*I0)), the inverse of the sinh transfer
    return 2.0 * p.n * thermal_voltage(p.temp_c) * np.arcsinh(current / (2.0 * p.i0))


def differential_slope(vgd, p):
    # d(Iod)/dVgd = (2*I0/(n*UT))*cosh(Vgd/(2*n*UT)), with Iod = 2*I(X+)
    ut = thermal_voltage(p.temp_c)
    return 2.0 * p.i0 / (p.n * ut) * np.cosh(vgd / (2.0 * p.n * ut))


# TRACKING THROUGH CH WHILE SAMPLING

def tracking_rate(vgd, i_in, p):
    # (CH/2)*dVgd/dt = -(Iin+ + I(X+)): what Gm2 does not take from X charges CH
    return -2.0 * (i_in + sinh_current(vgd, p)) / p.ch


def track(vgd_start, t_start, t_end, source, p):
    """Vgd at the end of a sampling phase, the loop settling from vgd_start."""
    def rate(t, y):
        return [tracking_rate(y[0], source(t), p)]

    def jacobian(t, y):
        return [[-differential_slope(y[0], p) / p.ch]]

    solution = solve_ivp(rate, (t_start, t_end), [vgd_start], method="Radau", jac=jacobian,
                         rtol=1e-10, atol=1e-13)
    if not solution.success:
        raise ModelError(f"the sampling-phase integration failed: {solution.message}")
    return float(solution.y[0, -1])


def settling_time_constant(current, p):
    # tau = CH*n*UT/sqrt(I^2 + (2*I0)^2), the loop's time constant at the level I
    return p.ch * p.n * thermal_voltage(p.temp_c) / np.hypot(current, 2.0 * p.i0)


# RESIDUAL ERRORS AT THE START OF HOLD

def injection_step(p):
    # dVgd = -V_E: the charge left at H moves G the other way through Gm1's Miller hold
    return -p.v_e


def offset_step(p):
    # dVgd = V_os1: Gm1's offset, lumped with the charge residue as in section III.C
    return p.v_os1


def common_mode_lag(current, slope, p):
    # dVcm = tau_cm*cm_quad*d(I^2)/dt: G's common mode, which rises with I^2, settles after S2 opens
    return p.tau_cm * p.cm_quad * 2.0 * current * slope


def held_current(vgd_sampled, dv_cm, p):
    # Iod = 2*I(X+)*exp(k_cm*dVcm) at Vgd + dV_inj + dV_os: each residue carried through the sinh
    vgd = vgd_sampled + injection_step(p) + offset_step(p)
    return 2.0 * sinh_current(vgd, p) * np.exp(p.k_cm * dv_cm)


# NOISE, A .NOISE ESTIMATE WITH kT/CH

def ktc_variance(p):
    # var(Vgd) = 2*k*T/CH, one kT/CH on each side's hold capacitor
    return 2.0 * BOLTZMANN * (p.temp_c + CELSIUS) / p.ch


def noise_variance(vgd_held, p):
    # var(Iod) = slope(0)^2*var_loop + <slope(Vgd)^2>*2kT/CH, all folded into 0..fs/2
    slope_zero = differential_slope(0.0, p)
    slope_held = differential_slope(np.asarray(vgd_held), p)
    return slope_zero ** 2 * p.noise_loop + float(np.mean(slope_held ** 2)) * ktc_variance(p)


# HELD RECORD AND ITS FIGURES

@dataclass
class Record:
    held: np.ndarray     # differential held samples, Iod
    inputs: np.ndarray   # differential input at each sampling instant, iin
    vgd: np.ndarray      # Vgd held in each sample
    cycles: int
    amp: float


def simulate(amp, p, fs=20e3, settle=4, samples=16, cycles=1):
    """Held samples of amp*sin(2*pi*f*t) per side, f = cycles/samples*fs.

    The clock starts high (sampling) at t = 0 and falls at 1/(2*fs), as in the
    transistor bench; the first `settle` samples are dropped.
    """
    if amp <= 0 or settle < 0 or samples < 4 or not 0 < cycles < samples / 2:
        raise ModelError(f"record: amp {amp:g} A, settle {settle}, samples {samples}, "
                         f"cycles {cycles} do not make a coherent tone")
    period = 1.0 / fs
    frequency = cycles / samples * fs

    def source(t):
        return amp * np.sin(2.0 * np.pi * frequency * t)

    def source_slope(t):
        return amp * 2.0 * np.pi * frequency * np.cos(2.0 * np.pi * frequency * t)

    vgd = 0.0
    held, inputs, kept = [], [], []
    for k in range(settle + samples):
        t_start = k * period
        t_fall = t_start + period / 2.0
        vgd = track(vgd, t_start, t_fall, source, p)
        vgd_hold = vgd + injection_step(p) + offset_step(p)
        if k >= settle:
            dv_cm = common_mode_lag(source(t_fall), source_slope(t_fall), p)
            held.append(held_current(vgd, dv_cm, p))
            inputs.append(2.0 * source(t_fall))
            kept.append(vgd_hold)
        vgd = vgd_hold
    return Record(np.array(held), np.array(inputs), np.array(kept), cycles, amp)


def figures(record, p):
    """THD, SNR and SNDR of a held record (harmonics 2..9 as the transistor benches)."""
    try:
        thd = thd_from_samples(record.held, record.inputs, record.cycles, record.amp)
    except MeasureError as exc:
        raise ModelError(f"model record at {record.amp * 1e9:g} nA: {exc}") from None
    n = len(record.held)
    fundamental = 2.0 * abs(np.fft.rfft(record.held)[record.cycles]) / n
    signal = fundamental ** 2 / 2.0
    harmonics = signal * 10 ** (thd["thd_dbc"] / 10.0)
    noise = noise_variance(record.vgd, p)
    return {"thd_dbc": thd["thd_dbc"], "hd2_dbc": thd["hd2_dbc"], "hd3_dbc": thd["hd3_dbc"],
            "gain": thd["gain"],
            "snr_db": 10.0 * np.log10(signal / noise),
            "sndr_db": 10.0 * np.log10(signal / (harmonics + noise)),
            "noise_rms": float(np.sqrt(noise))}


def dynamic_range(p, fs=20e3, settle=4, samples=16, cycles=1):
    """Largest amplitude with THD <= 1 %, over the zero-signal noise floor.

    The search ends at the sinh fit's range (i_range): beyond it the model is not
    backed by the DC sweep, so the range end is taken and the result is marked so.
    """
    def excess(log_amp):
        record = simulate(np.exp(log_amp), p, fs, settle, samples, cycles)
        return figures(record, p)["thd_dbc"] - THD_1PCT_DB

    top = p.i_range
    limited_by_range = excess(np.log(top)) < 0
    if not limited_by_range:
        top = float(np.exp(brentq(excess, np.log(top / 1e4), np.log(top), xtol=1e-3)))
    floor = np.sqrt(noise_variance([0.0], p))
    signal_rms = 2.0 * top / np.sqrt(2.0)
    return {"dr_db": 20.0 * np.log10(signal_rms / floor), "top": top,
            "limited_by_range": limited_by_range, "floor_rms": float(floor)}
