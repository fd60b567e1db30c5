"""Held-copy error of a pattern of sampled levels (bench func).

    python3 -m measure.func --record F --fs 20000 --settle 2 \
        --levels 40,-40,20,-20,5,-5,0,30 --repeat 2 --fullscale 80e-9

After `settle` hold phases at zero input, the levels (nA per side, so the differential
input is 2*level) are sampled one per clock period, the whole pattern `repeat` times.
Each held sample's error is (held + input)/fullscale*100 %: a working cell holds the
input with the opposite sign. Each input must equal 2*level, and each settle input 0,
within 2% of full scale (else "stimulus"); a record with too few hold phases is
"truncated".

Prints `err_pct = ...`, the signed error of the largest magnitude over all samples
(never the largest signed value, which would let -3% pass beside +0.2%; on equal
magnitudes the earlier sample), then one plain line per level of the pattern.
Write a list that starts with a negative level as --levels=-40,40.
"""
import numpy as np

from measure.record import MeasureError, Parser, clocked_samples, positive, read_record, run

STIMULUS_TOL = 0.02               # input within 2% of full scale of 2*level


def parse_levels(text):
    try:
        levels = [float(v) for v in text.split(",")]
    except ValueError:
        raise MeasureError(f"arguments: --levels {text!r} is not a comma-separated "
                           f"list of numbers") from None
    if not levels or not all(np.isfinite(levels)):
        raise MeasureError(f"arguments: --levels {text!r} holds no usable level")
    return levels


def worst_signed(errors):
    """The signed value of the largest magnitude; the earlier one on a tie."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no samples to judge")
    return float(errors[int(np.argmax(np.abs(errors)))])


def func_from_samples(held, inputs, settle_inputs, levels, repeat, fullscale):
    """Per-sample errors in % of full scale, after checking the stimulus."""
    expected = np.tile(np.asarray(levels, dtype=float) * 2e-9, repeat)
    if len(held) != len(expected) or len(inputs) != len(expected):
        raise MeasureError(f"{len(held)} samples for a pattern of {len(expected)}")
    tol = STIMULUS_TOL * fullscale
    for k, u in enumerate(settle_inputs):
        if abs(u) > tol:
            raise MeasureError(f"stimulus: settle hold {k + 1} has input "
                               f"{u * 1e9:+.3f} nA, zero expected (limit 2% of full "
                               f"scale)")
    for k, (u, want) in enumerate(zip(inputs, expected)):
        if abs(u - want) > tol:
            raise MeasureError(f"stimulus: sample {k + 1} has input {u * 1e9:+.3f} nA, "
                               f"the pattern gives {want * 1e9:+.3f} nA (limit 2% of "
                               f"full scale)")
    return (np.asarray(held) + np.asarray(inputs)) / fullscale * 100.0


def measure_func(rec, fs, settle, levels, repeat, fullscale):
    count = len(levels) * repeat
    held, inputs, settle_inputs = clocked_samples(rec, fs, settle, count)
    errors = func_from_samples(held, inputs, settle_inputs, levels, repeat, fullscale)
    return {"err_pct": worst_signed(errors), "errors": errors, "held": held,
            "inputs": inputs}


def main_lines(argv=None):
    p = Parser(prog="python3 -m measure.func", description=__doc__.split("\n\n")[0])
    p.add_argument("--record", required=True, help="wrdata record (time vclk iod iin)")
    p.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    p.add_argument("--settle", type=int, required=True,
                   help="hold phases at zero input before the pattern")
    p.add_argument("--levels", required=True, help="pattern, nA per side, comma-separated")
    p.add_argument("--repeat", type=int, required=True, help="times the pattern is run")
    p.add_argument("--fullscale", type=float, required=True,
                   help="differential full scale, A")
    a = p.parse_args(argv)
    positive("fs", a.fs)
    positive("fullscale", a.fullscale)
    if a.settle < 0 or a.repeat < 1:
        raise MeasureError("arguments: --settle must be >= 0 and --repeat >= 1")
    levels = parse_levels(a.levels)
    r = measure_func(read_record(a.record), a.fs, a.settle, levels, a.repeat,
                     a.fullscale)
    n = len(levels)
    lines = [f"err_pct = {r['err_pct']:.6f}"]
    for j, level in enumerate(levels):
        idx = np.arange(j, n * a.repeat, n)
        k = idx[int(np.argmax(np.abs(r["errors"][idx])))]
        lines.append(f"level {j + 1} of {n}, {level:+g} nA per side: input "
                     f"{r['inputs'][k] * 1e9:+.3f} nA, held {r['held'][k] * 1e9:+.3f} nA, "
                     f"error {r['errors'][k]:+.4f} % (worst of {a.repeat})")
    return lines


def main(argv=None):
    return run(main_lines, argv)


if __name__ == "__main__":
    raise SystemExit(main())
