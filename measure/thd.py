"""THD of the held samples of a coherent tone (benches thd20k and thd200k).

    python3 -m measure.thd --record F --fs 20000 --settle 10 --samples 64 --cycles 5 --amp 40e-9

The first `settle` hold phases are dropped and exactly the next `samples` held samples
are taken (fewer is an error: "truncated"). The tone makes `cycles` periods in those
samples, so its fundamental sits in FFT bin `cycles` with no window. THD is the power of
harmonics 2..9, each at its bin folded into 0..samples/2, over the fundamental's power.
The gain is the held fundamental over the input fundamental (iin at the falling edges),
signed by their phase: about -1 for a working cell, +1 when the inputs are swapped.

Rejected: a positive gain ("sign"), |gain| outside 0.5..1.5 ("gain"), a phase between
held and input fundamentals more than 45 degrees from 0 or 180 (the sign is then not
defined), an input fundamental not within 5% of 2*amp, the differential peak
("stimulus"), and a harmonic that folds onto DC or the fundamental.

Prints thd_dbc, gain, n_samples, hd2_dbc, hd3_dbc.
"""
import numpy as np
from scipy import fft

from measure.record import MeasureError, Parser, clocked_samples, positive, read_record, run

HARMONICS = range(2, 10)          # harmonics 2..9
GAIN_MIN, GAIN_MAX = 0.5, 1.5
STIMULUS_TOL = 0.05               # input fundamental within 5% of 2*amp
PHASE_TOL_DEG = 45.0


def folded_bin(k, cycles, samples):
    b = (k * cycles) % samples
    return samples - b if b > samples // 2 else b


def amplitudes(x):
    """Peak amplitude of the real tone in each bin 0..N/2 of N samples."""
    n = len(x)
    a = np.abs(fft.rfft(x)) / n
    a[1:(n + 1) // 2] *= 2.0          # every bin but DC and (even N) Nyquist
    return a


def thd_from_samples(held, inputs, cycles, amp):
    """Figures of one coherent record of held samples and their inputs."""
    n = len(held)
    if len(inputs) != n:
        raise MeasureError("held samples and inputs differ in number")
    if not 0 < cycles < n / 2:
        raise MeasureError(f"arguments: --cycles {cycles} must lie between 0 and "
                           f"samples/2 = {n / 2:g}")
    bins = {k: folded_bin(k, cycles, n) for k in HARMONICS}
    for k, b in bins.items():
        if b in (0, cycles):
            raise MeasureError(f"arguments: harmonic {k} folds onto bin {b} "
                               f"({'DC' if b == 0 else 'the fundamental'}) with "
                               f"{cycles} cycles in {n} samples")
    x_held = fft.rfft(held)[cycles]
    x_in = fft.rfft(inputs)[cycles]
    a_held = amplitudes(held)
    a_in = 2.0 * abs(x_in) / n
    peak = 2.0 * amp
    if abs(a_in - peak) > STIMULUS_TOL * peak:
        raise MeasureError(f"stimulus: input fundamental {a_in * 1e9:.4g} nA, "
                           f"2*amp is {peak * 1e9:.4g} nA (limit 5%)")
    if a_held[cycles] == 0.0:
        raise MeasureError("gain: the held samples have no fundamental")
    ratio = x_held / x_in
    phase = float(np.degrees(np.angle(ratio)))
    off = min(abs(phase), 180.0 - abs(phase))
    if off > PHASE_TOL_DEG:
        raise MeasureError(f"phase: held fundamental is {phase:.1f} deg from the "
                           f"input's; the sign of the gain is not defined (limit "
                           f"{PHASE_TOL_DEG:g} deg from 0 or 180)")
    gain = float(abs(ratio) * np.sign(ratio.real))
    if gain > 0:
        raise MeasureError(f"sign: gain {gain:+.4f}, a working cell holds the input "
                           f"with the opposite sign (about -1); inputs swapped?")
    if not GAIN_MIN <= abs(gain) <= GAIN_MAX:
        raise MeasureError(f"gain: |gain| {abs(gain):.4f} outside "
                           f"{GAIN_MIN}..{GAIN_MAX}")
    p1 = a_held[cycles] ** 2
    power = {b: a_held[b] ** 2 for b in set(bins.values())}
    total = sum(power.values())
    if total == 0.0:
        raise MeasureError("no harmonic power at all in the held samples; THD undefined")
    with np.errstate(divide="ignore"):
        return {
            "thd_dbc": float(10 * np.log10(total / p1)),
            "gain": gain,
            "n_samples": n,
            "hd2_dbc": float(10 * np.log10(power[bins[2]] / p1)),
            "hd3_dbc": float(10 * np.log10(power[bins[3]] / p1)),
        }


def measure_thd(rec, fs, settle, samples, cycles, amp):
    held, inputs, _ = clocked_samples(rec, fs, settle, samples)
    return thd_from_samples(held, inputs, cycles, amp)


def main_lines(argv=None):
    p = Parser(prog="python3 -m measure.thd", description=__doc__.split("\n\n")[0])
    p.add_argument("--record", required=True, help="wrdata record (time vclk iod iin)")
    p.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    p.add_argument("--settle", type=int, required=True, help="hold phases dropped first")
    p.add_argument("--samples", type=int, required=True, help="held samples taken")
    p.add_argument("--cycles", type=int, required=True, help="tone periods in the samples")
    p.add_argument("--amp", type=float, required=True, help="tone peak per input, A")
    a = p.parse_args(argv)
    positive("fs", a.fs)
    positive("amp", a.amp)
    if a.settle < 0 or a.samples < 4:
        raise MeasureError("arguments: --settle must be >= 0 and --samples >= 4")
    r = measure_thd(read_record(a.record), a.fs, a.settle, a.samples, a.cycles, a.amp)
    return [f"thd_dbc = {r['thd_dbc']:.3f}",
            f"gain = {r['gain']:.5f}",
            f"n_samples = {r['n_samples']}",
            f"hd2_dbc = {r['hd2_dbc']:.3f}",
            f"hd3_dbc = {r['hd3_dbc']:.3f}"]


def main(argv=None):
    return run(main_lines, argv)


if __name__ == "__main__":
    raise SystemExit(main())
