"""Block parameters of the macro's Verilog-A model, fitted to complex gains of the transistors."""

import math

import numpy as np

from vilvec.measure import MeasurementError, wrap_deg

FULL_CODE = 127
BITS = 7
PTRIM_MIDDLE = 7.5
SUM_LOAD = 90.0


def _finite(values, what):
    values = np.asarray(values, dtype=complex)
    if values.size == 0:
        raise MeasurementError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: value that is not finite")
    if np.any(values == 0):
        raise MeasurementError(f"{what}: zero gain")
    return values


def gain_angle(ratio):
    """(gain, angle in degrees) of one complex gain."""
    ratio = complex(_finite([ratio], "gain")[0])
    return abs(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))


def block_gain(outputs, inputs):
    """Complex gain of a block from its output and input at several points, which must agree.

    A block in front of or behind the VGAs sees the same small signal at every
    control state, so points that disagree by more than 1% mean a probe is
    on the wrong node or a point did not converge.
    """
    ratios = _finite(outputs, "block outputs") / _finite(inputs, "block inputs")
    mean = complex(np.mean(ratios))
    spread = float(np.max(np.abs(ratios / mean - 1)))
    if spread > 0.01:
        raise MeasurementError(f"block gain differs by {100 * spread:.2f}% between points")
    return gain_angle(mean)


def termination(voltages, currents, frequency):
    """Parallel resistance and capacitance of the macro's input from its differential voltage and current."""
    admittance = complex(np.mean(_finite(currents, "input currents") / _finite(voltages, "input voltages")))
    resistance = 1 / admittance.real if admittance.real > 0 else math.inf
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if not 10 < resistance < 1e4 or capacitance < 0:
        raise MeasurementError(f"input admittance {admittance:.4g} S is no resistor with a capacitor")
    return resistance, capacitance


def code_weight(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def law(code, weights, k, f1, f2):
    """VGA gain against code without its scale and constant angle: c / (1 + K c / 127) at f(c)."""
    c = code_weight(code, weights)
    u = c / FULL_CODE
    return c / (1 + k * u) * np.exp(1j * math.radians(f1 * u + f2 * u * u))


def _vga_model(vector, codes):
    scale, angle, k, f1, f2 = vector[:5]
    weights = list(vector[5:]) + [FULL_CODE - sum(vector[5:])]
    return np.array([scale * np.exp(1j * math.radians(angle)) * law(code, weights, k, f1, f2) for code in codes])


def _least_squares(residual, start, iterations=60):
    """Levenberg-Marquardt with a numerical Jacobian; returns the parameters and the last residual."""
    vector = np.array(start, dtype=float)
    current = residual(vector)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((current.size, vector.size))
        for column in range(vector.size):
            step = 1e-6 * max(abs(vector[column]), 1e-3)
            moved = vector.copy()
            moved[column] += step
            jacobian[:, column] = (residual(moved) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            try:
                delta = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = residual(vector + delta)
            if np.all(np.isfinite(trial)) and trial @ trial < current @ current:
                vector, current = vector + delta, trial
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
            if damping > 1e9:
                return vector, current
        if np.max(np.abs(delta)) < 1e-10 * (1 + np.max(np.abs(vector))):
            break
    return vector, current


def fit_vga(gains):
    """VGA law from code -> complex gain, less the null: each bit alone and some full codes.

    The weights are scaled to add up to 127, so the scale and K are those of the
    full code. Residuals are taken in log form, so a small bit counts as much as
    the full code. Returns the scale (complex gain a code unit at small codes),
    its angle, K, f1, f2 and the seven weights.
    """
    codes = sorted(gains)
    missing = [1 << bit for bit in range(BITS) if (1 << bit) not in gains]
    if missing:
        raise MeasurementError(f"VGA fit: no point for the bits of codes {missing}")
    if FULL_CODE not in gains:
        raise MeasurementError("VGA fit: no point at the full code")
    measured = _finite([gains[code] for code in codes], "VGA gains")
    if len(codes) < BITS + 2:
        raise MeasurementError(f"VGA fit: {len(codes)} codes, at least {BITS + 2} needed")

    def residual(vector):
        ratio = np.log(_vga_model(vector, codes) / measured)
        ratio.imag = (ratio.imag + math.pi) % (2 * math.pi) - math.pi
        return np.concatenate([ratio.real, ratio.imag])

    k_start = 0.8
    full = measured[codes.index(FULL_CODE)]
    scale = abs(full) * (1 + k_start) / FULL_CODE
    angle = math.degrees(np.angle(measured[codes.index(1)]))
    start = [scale, angle, k_start, 0.0, 0.0] + [float(1 << bit) for bit in range(BITS - 1)]
    vector, left = _least_squares(residual, start)
    weights = list(vector[5:]) + [FULL_CODE - sum(vector[5:])]
    if vector[0] <= 0 or min(weights) <= 0 or vector[2] <= -1:
        raise MeasurementError(f"VGA fit gave no usable law (scale {vector[0]:.3g}, K {vector[2]:.3g}, "
                               f"weights {[round(w, 2) for w in weights]})")
    fitted = _vga_model(vector, codes)
    return {
        "scale": float(vector[0]),
        "f0": float(vector[1]),
        "k": float(vector[2]),
        "f1": float(vector[3]),
        "f2": float(vector[4]),
        "weights": [float(weight) for weight in weights],
        "gain_residual_db": float(np.max(np.abs(20 * np.log10(np.abs(fitted / measured))))),
        "phase_residual_deg": float(np.max(np.abs(wrap_deg(np.degrees(np.angle(fitted / measured)))))),
    }


def trim_bits(code, count):
    return np.array([(code >> bit) & 1 for bit in range(count)], dtype=float)


def fit_polyphase(ratios):
    """r(k) and e(k) from code -> complex Q/I ratio of the polyphase outputs.

    Q leads I by 90 + e(k) degrees, with e(k) = e0 + e1 (k - 7.5) + e2 (k - 7.5)^2.
    The gain follows the bits, r(k) = r0 + sum of rbit_b (bit_b - 1/2) + r2 (k - 7.5)^2,
    because the bank's bits are binary in phase but not in gain.
    """
    codes = sorted(ratios)
    if codes != list(range(16)):
        raise MeasurementError(f"polyphase fit needs codes 0 to 15 once each, got {codes}")
    values = _finite([ratios[code] for code in codes], "polyphase ratios")
    k = np.array(codes, dtype=float) - PTRIM_MIDDLE
    gain = np.abs(values)
    error = wrap_deg(np.degrees(np.angle(values)) - 90)
    bits = np.array([trim_bits(code, 4) - 0.5 for code in codes])
    design = np.column_stack([np.ones(16), bits, k * k])
    gain_fit, *_ = np.linalg.lstsq(design, gain, rcond=None)
    e2, e1, e0 = np.polyfit(k, error, 2)
    gain_left = gain - design @ gain_fit
    error_left = error - (e0 + e1 * k + e2 * k * k)
    fitted = {"r0": float(gain_fit[0]), "r2": float(gain_fit[5]), "e0": float(e0), "e1": float(e1), "e2": float(e2)}
    fitted.update({f"rbit{bit}": float(gain_fit[1 + bit]) for bit in range(4)})
    fitted["gain_residual_db"] = {code: float(20 * math.log10(gain[n] / (gain[n] - gain_left[n])))
                                  for n, code in enumerate(codes)}
    fitted["phase_residual_deg"] = {code: float(error_left[n]) for n, code in enumerate(codes)}
    return fitted


def fit_gain_trim(gains, reset=4):
    """Gain and phase of each gain-trim bit, about the reset code, from code -> complex Q gain at full scale."""
    codes = sorted(gains)
    if codes != list(range(8)):
        raise MeasurementError(f"gain trim fit needs codes 0 to 7 once each, got {codes}")
    values = _finite([gains[code] for code in codes], "gain trim gains")
    relative = values / values[reset]
    gain_db = 20 * np.log10(np.abs(relative))
    phase = wrap_deg(np.degrees(np.angle(relative)))
    design = np.array([trim_bits(code, 3) - trim_bits(reset, 3) for code in codes])
    gain_bits, *_ = np.linalg.lstsq(design, gain_db, rcond=None)
    phase_bits, *_ = np.linalg.lstsq(design, phase, rcond=None)
    fitted = {f"gbit{bit}": float(gain_bits[bit]) for bit in range(3)}
    fitted.update({f"pbit{bit}": float(phase_bits[bit]) for bit in range(3)})
    fitted["gain_residual_db"] = float(np.max(np.abs(gain_db - design @ gain_bits)))
    fitted["phase_residual_deg"] = float(np.max(np.abs(phase - design @ phase_bits)))
    return fitted


def fit_core(i_gains, q_gains, q_ratios, trim_gains, null):
    """Every core parameter from the I and Q paths apart, each less the null.

    i_gains and q_gains: code -> complex gain from the core's input to its
    summing node, for the bits and some codes at the reset trims. q_ratios:
    phase-trim code -> Q/I ratio of the full-scale gains. trim_gains: gain-trim
    code -> full-scale Q gain. null: the null state's gain. The Q VGA keeps the
    I VGA's scale and angle, so the polyphase parameters carry every I/Q
    difference at the full code and the two VGAs differ only in the shape of
    their laws. The whole null goes into the I VGA's leak, since the null
    state cannot tell the two VGAs' leaks apart.
    """
    vga_i = fit_vga(i_gains)
    vga_q = fit_vga(q_gains)
    shape_i = law(FULL_CODE, vga_i["weights"], vga_i["k"], vga_i["f1"], vga_i["f2"])
    shape_q = law(FULL_CODE, vga_q["weights"], vga_q["k"], vga_q["f1"], vga_q["f2"])
    polyphase = fit_polyphase({code: complex(ratio) * shape_i / shape_q for code, ratio in q_ratios.items()})
    trim = fit_gain_trim(trim_gains)
    null = complex(_finite([null], "null")[0])
    # the leak term of the module has no angle of its own, so it is referred to the scale alone
    leak = null / vga_i["scale"]
    return {"vga_i": vga_i, "vga_q": vga_q, "polyphase": polyphase, "gain_trim": trim,
            "leak": complex(leak)}


def model_parameters(core, inbuf, driver, input_rc=(100.0, 0.0)):
    """Subcircuit parameters of the model's top netlist from the fitted blocks.

    inbuf and driver are (gain, angle), input_rc the input's parallel
    resistance and capacitance. The VGA modules give a current into the 90 ohm
    a side summing load, so their scale in siemens is the fitted core gain over
    90 ohm.
    """
    values = {"rterm": input_rc[0], "cterm": input_rc[1], "g_in": inbuf[0], "t_in": inbuf[1], "g_d": driver[0],
              "t_d": driver[1]}
    values.update({name: core["polyphase"][name]
                   for name in ("r0", "rbit0", "rbit1", "rbit2", "rbit3", "r2", "e0", "e1", "e2")})
    for side in ("i", "q"):
        vga = core[f"vga_{side}"]
        values[f"{side}_g"] = core["vga_i"]["scale"] / SUM_LOAD
        values[f"{side}_f0"] = core["vga_i"]["f0"]
        values[f"{side}_k"] = vga["k"]
        values[f"{side}_f1"] = vga["f1"]
        values[f"{side}_f2"] = vga["f2"]
        for bit, weight in enumerate(vga["weights"]):
            values[f"{side}_w{bit}"] = weight
    values["i_leak_a"] = core["leak"].real
    values["i_leak_b"] = core["leak"].imag
    values.update({name: core["gain_trim"][name] for name in ("gbit0", "gbit1", "gbit2", "pbit0", "pbit1", "pbit2")})
    return values


def agreement(transistors, model):
    """Largest phase and gain difference of any state relative to state 0, model against transistors.

    Both are lists of complex outputs in the same state order. Returns
    (phase_deg, its state, gain_db, its state).
    """
    transistors = _finite(transistors, "transistor states")
    model = _finite(model, "model states")
    if transistors.size != model.size or transistors.size < 2:
        raise MeasurementError(f"agreement: {transistors.size} transistor states and {model.size} model states")
    difference = (model / model[0]) / (transistors / transistors[0])
    phase = np.abs(wrap_deg(np.degrees(np.angle(difference))))
    gain = np.abs(20 * np.log10(np.abs(difference)))
    return float(phase.max()), int(phase.argmax()), float(gain.max()), int(gain.argmax())


def fit_compression(amplitudes, gains, powers=(1, 2, 3, 4)):
    """AM-AM and AM-PM of one block from its peak input amplitude and complex gain at each level.

    The AM-AM law is 1 / D with D = (1 + (A^2 / A_sat^2)^n)^(1 / (2 n)), fitted for
    each whole n and the best kept, and the AM-PM law p = alpha A^2 / (1 + beta A^2)
    in degrees. Both are taken against the lowest level, which may be slightly
    compressed itself. A block that compresses less than 0.02 dB at the top level
    gets an A_sat ten times above it.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = _finite(gains, "compression gains")
    if amplitudes.size != gains.size or amplitudes.size < 3:
        raise MeasurementError("compression fit: at least three levels, with one amplitude a gain")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError("compression fit: amplitudes must be positive and rise")
    relative = gains / gains[0]
    measured_db = -20 * np.log10(np.abs(relative))
    phase = wrap_deg(np.degrees(np.angle(relative)))
    square = amplitudes ** 2

    def compression_db(a_sat, power):
        d = (1 + (square / a_sat ** 2) ** power) ** (1 / (2 * power))
        return 20 * np.log10(d / d[0])

    if measured_db[-1] < 0.02:
        a_sat, power, left = 10 * amplitudes[-1], 1, float(np.max(np.abs(measured_db)))
    else:
        best = None
        for power in powers:
            guess = amplitudes[-1] / max(10 ** (measured_db[-1] * power / 10) - 1, 1e-6) ** (1 / (2 * power))
            vector, residual = _least_squares(lambda v: compression_db(math.exp(v[0]), power) - measured_db,
                                              [math.log(guess)])
            error = float(np.max(np.abs(residual)))
            if best is None or error < best[2]:
                best = (math.exp(vector[0]), power, error)
        a_sat, power, left = best

    def phase_shape(beta):
        shape = square / (1 + beta * square)
        return shape - shape[0]

    def phase_fit(beta):
        shape = phase_shape(beta)
        alpha = float(shape @ phase / (shape @ shape))
        return alpha, float(np.sum((phase - alpha * shape) ** 2))

    betas = [0.0] + list(np.logspace(-3, 3, 601) / square[-1])
    beta = min(betas, key=lambda value: phase_fit(value)[1])
    alpha, _ = phase_fit(beta)
    pm_left = float(np.max(np.abs(phase - alpha * phase_shape(beta))))
    return {"a_sat": float(a_sat), "n": int(power), "alpha": alpha, "beta": float(beta),
            "top_compression_db": float(measured_db[-1]), "top_phase_deg": float(phase[-1]),
            "am_residual_db": left, "pm_residual_deg": pm_left}
