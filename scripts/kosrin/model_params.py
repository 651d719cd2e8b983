"""The slice model's parameter file: writing, reading and the stated synthetic sets."""

import math
from pathlib import Path

import numpy as np

BANDS = 16
BOOSTS = 8
SAMPLERS = 8

SCALARS = ["ring_settle_ps", "ring_jitter_ps", "buffer_delay_ps", "line_delay_ratio",
           "cell_tau_ratio", "tap_swing_mv", "step_dt_ps", "tail_start_ps", "ctle_limit_mv", "sampler_noise_mv", "sampler_tau_ps",
           "sampler_window_ps", "sampler_aperture_ps", "clk250_delay_ps", "output_delay_ps"]

# The ring's table, and optionally a second one at another temperature with the same fine codes, towards which
# the model's ring moves as the bench raises its weight
RING_TABLES = ["ring_mhz", "ring_drift_mhz"]

# Time constants of the step responses' exponential tails
TAIL_TAUS_PS = [250.0, 700.0, 2000.0, 6000.0]
# A measured step adds one for the cable's slow tail, which outlasts the 20 ns step run
MEASURED_TAIL_TAUS_PS = TAIL_TAUS_PS + [20000.0]
TAIL_FIT_ERROR = 0.01

# Stated jitter and noise of every model run
STATED = dict(tx_rj_ps=1.0, sampler_noise_mv=1.0)

# The characterisation measures the ring's jitter at each corner. The logic bench's synthetic tables keep the
# earlier stated 0.2 ps, so that its dither case checks the loop's own limit cycle.
SYNTHETIC_RING_JITTER_PS = 0.2

# Span of the locked phase that the loop answers for: the lock detector's window of 64 clk125 cycles
LOCKED_SPAN_UI = 1024


class ParamsError(ValueError):
    pass


def check(params):
    """Raise on a missing or out-of-range entry; the model's own assertions repeat these."""
    for key in ["corner", "ring_fine_codes", "ring_mhz", "step_mv", "tail_tau_ps", "tail_mv", "sampler_offset_mv"] + SCALARS:
        if key not in params:
            raise ParamsError(f"model parameters lack '{key}'")
    codes = list(params["ring_fine_codes"])
    if codes[0] != 0 or codes[-1] != 255 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ParamsError(f"ring_fine_codes must rise from 0 to 255, got {codes}")
    for key in [key for key in RING_TABLES if key in params]:
        table = np.asarray(params[key], float)
        if table.shape != (BANDS, len(codes)) or not np.all(np.isfinite(table)) or table.min() <= 50:
            raise ParamsError(f"{key} must be {BANDS} rows of {len(codes)} frequencies above 50 MHz")
    steps = np.asarray(params["step_mv"], float)
    if steps.ndim != 2 or steps.shape[0] != BOOSTS or steps.shape[1] < 2 or not np.all(np.isfinite(steps)):
        raise ParamsError(f"step_mv must be {BOOSTS} step responses of equal length")
    tail = np.asarray(params["tail_mv"], float)
    if tail.shape != (BOOSTS, len(params["tail_tau_ps"]) + 1) or not np.all(np.isfinite(tail)):
        raise ParamsError(f"tail_mv must be {BOOSTS} rows of the settled step and one amplitude a time constant")
    if np.any(tail[:, 0] <= 1):
        raise ParamsError("every step response must settle above 1 mV")
    if not 0 < params["tail_start_ps"] <= (steps.shape[1] - 1) * params["step_dt_ps"] - 100 + 1e-6:
        raise ParamsError("tail_start_ps must leave at least 100 ps of table after it")
    if len(params["sampler_offset_mv"]) != SAMPLERS:
        raise ParamsError(f"sampler_offset_mv needs {SAMPLERS} values")
    for key in SCALARS:
        if not math.isfinite(float(params[key])):
            raise ParamsError(f"{key} is not a number")
    if not params["ctle_limit_mv"] > 0:
        raise ParamsError("ctle_limit_mv must be positive")
    if params["cell_tau_ratio"] * math.log(2) >= 1:
        raise ParamsError("the cells' time constant is too long for their delay")
    if not params["buffer_delay_ps"] > 0:
        raise ParamsError("the pre-driver's delay must be positive")
    return params


def write(path, params):
    check(params)
    steps = np.asarray(params["step_mv"], float)
    lines = ["# Kosrin slice model parameters, written by kosrin.model_params",
             f"corner {params['corner']}",
             f"ring_fine_codes {len(params['ring_fine_codes'])} " + " ".join(str(int(c)) for c in params["ring_fine_codes"])]
    for key in RING_TABLES:
        for band, row in enumerate(np.asarray(params.get(key, []), float)):
            lines.append(f"{key} {band} " + " ".join(f"{value:.6f}" for value in row))
    for key in SCALARS:
        lines.append(f"{key} {float(params[key]):.6g}")
    lines.append(f"tail_tau_ps {len(params['tail_tau_ps'])} " + " ".join(f"{tau:.6g}" for tau in params["tail_tau_ps"]))
    for boost, row in enumerate(np.asarray(params["tail_mv"], float)):
        lines.append(f"tail_mv {boost} " + " ".join(f"{value:.6f}" for value in row))
    lines.append(f"step_points {steps.shape[1]}")
    for boost, row in enumerate(steps):
        lines.append(f"step {boost}")
        for k in range(0, len(row), 16):
            lines.append(" ".join(f"{value:.4f}" for value in row[k:k + 16]))
    lines.append("sampler_offset_mv " + " ".join(f"{value:.4f}" for value in params["sampler_offset_mv"]))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    words = []
    for line in Path(path).read_text().splitlines():
        words += line.split("#", 1)[0].split()
    params = {}
    position = 0

    def take(count=1):
        nonlocal position
        if position + count > len(words):
            raise ParamsError(f"{path}: ends early")
        chunk = words[position:position + count]
        position += count
        try:
            return [float(word) for word in chunk]
        except ValueError:
            raise ParamsError(f"{path}: garbled number in {chunk}") from None

    rows, drift_rows, steps, tails, points = [], [], [], [], None
    while position < len(words):
        key = words[position]
        position += 1
        if key == "end":
            break
        if key == "corner":
            params["corner"] = words[position]
            position += 1
        elif key == "ring_fine_codes":
            count = int(take()[0])
            params["ring_fine_codes"] = [int(code) for code in take(count)]
        elif key == "ring_mhz":
            band = int(take()[0])
            if band != len(rows):
                raise ParamsError(f"{path}: ring_mhz rows out of order at band {band}")
            rows.append(take(len(params["ring_fine_codes"])))
        elif key == "ring_drift_mhz":
            band = int(take()[0])
            if "ring_fine_codes" not in params or band != len(drift_rows):
                raise ParamsError(f"{path}: ring_drift_mhz rows out of order at band {band}")
            drift_rows.append(take(len(params["ring_fine_codes"])))
        elif key == "tail_tau_ps":
            count = int(take()[0])
            params["tail_tau_ps"] = take(count)
        elif key == "tail_mv":
            boost = int(take()[0])
            if "tail_tau_ps" not in params or boost != len(tails):
                raise ParamsError(f"{path}: tail_mv rows out of order at boost {boost}")
            tails.append(take(len(params["tail_tau_ps"]) + 1))
        elif key == "step_points":
            points = int(take()[0])
        elif key == "step":
            boost = int(take()[0])
            if points is None or boost != len(steps):
                raise ParamsError(f"{path}: step rows out of order at boost {boost}")
            steps.append(take(points))
        elif key == "sampler_offset_mv":
            params["sampler_offset_mv"] = take(SAMPLERS)
        elif key in SCALARS:
            params[key] = take()[0]
        else:
            raise ParamsError(f"{path}: unknown key '{key}'")
    else:
        raise ParamsError(f"{path}: no 'end' line")
    params["ring_mhz"] = np.array(rows)
    if drift_rows:
        params["ring_drift_mhz"] = np.array(drift_rows)
    params["step_mv"] = np.array(steps)
    params["tail_mv"] = np.array(tails)
    return check(params)


# Model equations shared with the benches

def ring_mhz(params, band, fine):
    """The model's ring frequency at a code, linear in fine between the table's codes."""
    if not (0 <= band < BANDS and 0 <= fine <= 255):
        raise ParamsError(f"code band {band} fine {fine} is out of range")
    return float(np.interp(fine, params["ring_fine_codes"], np.asarray(params["ring_mhz"])[band]))


def tap_spacing_ps(params, frequency_mhz):
    """Two line cells a tap, each cell a sixteenth of the ring's period times the line's delay ratio."""
    return 2 * params["line_delay_ratio"] * 1e6 / (16 * frequency_mhz)


def ctle_waveform(params, boost, bits, ui_s, dt_s=2e-12, start_s=1e-9):
    """CTLE output for a bit sequence: the sum of linear step responses, as channel_ctle.sv forms it, through
    the output's compression S*tanh(u/S), which moves no zero crossing."""
    bits = np.asarray(bits, int)
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise ParamsError("bits must be a sequence of 0 and 1")
    if not 0 <= boost < BOOSTS or not ui_s > 0:
        raise ParamsError(f"boost {boost} or bit time {ui_s} out of range")
    t = np.arange(0, start_s + bits.size * ui_s + params["tail_start_ps"] * 1e-12, dt_s)
    levels = 2 * bits - 1
    u = np.full(t.size, 0.5 * levels[0] * params["tail_mv"][boost][0] * 1e-3)
    for k in np.nonzero(np.diff(bits))[0] + 1:
        u += levels[k] * step_response(params, boost, t - (start_s + k * ui_s))
    limit = params["ctle_limit_mv"] * 1e-3
    return t, limit * np.tanh(u / limit)


def step_response(params, boost, age_s):
    """The step response of a boost code in volts: the table up to tail_start_ps, exponentials after it."""
    age_ps = np.asarray(age_s, float) * 1e12
    table = np.asarray(params["step_mv"], float)[boost]
    table_ps = np.arange(table.size) * params["step_dt_ps"]
    start = params["tail_start_ps"]
    settled, *amplitudes = params["tail_mv"][boost]
    tail = settled - sum(a * np.exp(-(np.maximum(age_ps, start) - start) / tau)
                         for a, tau in zip(amplitudes, params["tail_tau_ps"]))
    return 1e-3 * np.where(age_ps < start, np.interp(age_ps, table_ps, table, left=0.0), tail)


def compress(step_mv, dt_ps, tail_start_ps, taus_ps=TAIL_TAUS_PS, settled_mv=None):
    """Split a long step response into a table up to tail_start_ps plus 100 ps, and exponentials after it.

    Returns (table, settled and amplitudes). The fit must follow the response within 1 % of its settled
    value, or the model would misplace the line's slow part. A settled_mv known from elsewhere is kept,
    and only the amplitudes are fitted.
    """
    step_mv = np.asarray(step_mv, float)
    t = np.arange(step_mv.size) * dt_ps
    first = int(round(tail_start_ps / dt_ps))
    if first < 1 or t[-1] - tail_start_ps < 4 * max(taus_ps[:2]):
        raise ParamsError(f"the step response of {t[-1]:.0f} ps is too short for a tail from {tail_start_ps:.0f} ps")
    age = t[first:] - t[first]
    columns = [np.ones_like(age)] + [-np.exp(-age / tau) for tau in taus_ps]
    matrix = np.array(columns).T
    weights = np.ones_like(age)
    weights[0] = 30.0
    if settled_mv is None:
        solution, *_ = np.linalg.lstsq(matrix * weights[:, None], step_mv[first:] * weights, rcond=None)
    else:
        rest = step_mv[first:] - settled_mv
        amplitudes, *_ = np.linalg.lstsq(matrix[:, 1:] * weights[:, None], rest * weights, rcond=None)
        solution = np.r_[settled_mv, amplitudes]
    error = np.max(np.abs(matrix @ solution - step_mv[first:]))
    if not solution[0] > 1 or error > TAIL_FIT_ERROR * solution[0]:
        raise ParamsError(f"the step's tail fits within {error:.2f} mV of {solution[0]:.1f} mV, not 1 %")
    keep = first + int(np.ceil(100 / dt_ps)) + 1
    return step_mv[:keep], solution


# Stated synthetic sets for the logic bench

def synthetic_step(boost, channel_db, dt_ps=2.0):
    """A channel and CTLE step response: a fast part that the boost code raises and a slow tail.

    16 dB: 57 % fast at boost 0 and 15 % more a code, tail 1.2 ns, 360 mVppd settled. 30 dB: 10 % fast,
    tail 2 ns, 200 mVppd settled, which leaves the eye closed at every code. 5 ns of flight time in both.
    """
    if channel_db == 16:
        fast, tail_ps, swing_mv = 0.57, 1200.0, 360.0
    elif channel_db == 30:
        fast, tail_ps, swing_mv = 0.10, 2000.0, 200.0
    else:
        raise ParamsError(f"no synthetic channel of {channel_db} dB (16 or 30)")
    flight_ps, rise_ps = SYNTHETIC_FLIGHT_PS, 40.0
    share = fast * (1 + 0.15 * boost)
    t = np.arange(0, flight_ps + 8 * tail_ps, dt_ps) - flight_ps
    t = np.maximum(t, 0)
    rise = 1 - (1 + t / rise_ps) * np.exp(-t / rise_ps)
    slow = 1 - np.exp(-t / tail_ps)
    return swing_mv * (share * rise + (1 - share) * slow)


SYNTHETIC_FLIGHT_PS = 5000.0


def synthetic(lsb_ppm, channel_db=16, centre_mhz=500.0, band_offset_steps=0.5, offsets_mv=None):
    """Stated parameters for the logic bench.

    Every band spans 1.3 band steps of fine codes with a constant LSB, band 8 at fine 128 sits
    band_offset_steps above centre_mhz, and the rest is the slice's plan: vbp settling 1.74 ns (1 % in
    8 ns), ring 0.2 ps rms a cycle, a 25 ps pre-driver, cells of 125 ps at 500 MHz with a time constant of
    0.4 of their delay, 300 mV tap swing, 1 mV sampler noise and fixed offsets within 7 mV.
    """
    if not 50 <= lsb_ppm <= 2000:
        raise ParamsError(f"LSB {lsb_ppm} ppm out of range")
    step = 255 * lsb_ppm * 1e-6 / 1.3
    codes = [0, 32, 64, 96, 128, 160, 192, 224, 255]
    table = [[centre_mhz * (1 + step) ** (band - 8 + band_offset_steps) * (1 + lsb_ppm * 1e-6 * (code - 128))
              for code in codes] for band in range(BANDS)]
    tail_start_ps = SYNTHETIC_FLIGHT_PS + 1000
    tables, tails = zip(*(compress(synthetic_step(boost, channel_db), 2.0, tail_start_ps) for boost in range(BOOSTS)))
    return dict(
        corner=f"synthetic_lsb{int(lsb_ppm)}_{int(channel_db)}db",
        ring_fine_codes=codes,
        ring_mhz=np.array(table),
        ring_settle_ps=1740.0,
        ring_jitter_ps=SYNTHETIC_RING_JITTER_PS,
        buffer_delay_ps=25.0,
        line_delay_ratio=1.0,
        cell_tau_ratio=0.4,
        tap_swing_mv=300.0,
        step_dt_ps=2.0,
        step_mv=np.array(tables),
        tail_start_ps=tail_start_ps,
        ctle_limit_mv=1e4,
        tail_tau_ps=list(TAIL_TAUS_PS),
        tail_mv=np.array(tails),
        sampler_offset_mv=list(offsets_mv if offsets_mv is not None else [4.0, -3.0, 2.0, -6.0, 5.0, -1.0, 7.0, -2.0]),
        sampler_noise_mv=STATED["sampler_noise_mv"],
        sampler_tau_ps=40.0,
        sampler_window_ps=500.0,
        sampler_aperture_ps=0.0,
        clk250_delay_ps=150.0,
        output_delay_ps=100.0,
    )


def main():
    import argparse
    parser = argparse.ArgumentParser(description="write a stated synthetic model parameter file")
    parser.add_argument("path")
    parser.add_argument("--lsb-ppm", type=float, default=250)
    parser.add_argument("--channel-db", type=int, default=16)
    arguments = parser.parse_args()
    write(arguments.path, synthetic(arguments.lsb_ppm, arguments.channel_db))


if __name__ == "__main__":
    main()
