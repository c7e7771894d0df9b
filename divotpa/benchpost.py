"""Bench figures from the transient records."""

import cmath
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from divotpa import measure, sparam as sparameters

CARRIER_HZ = 2.45e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
BAND_HZ = (2.40e9, 2.4835e9)
MEASURE_CYCLES = 10

# Ringing fits after a current kick
KICK_CLEAR = 40e-12
LEAST_BEFORE_KICK = 0.5e-9
BIAS_DRIFT = 1e-4
RESPONSE_FLOOR = 1e-4
GROWTH_REFERENCE = 2e-9
GROWTH_LIMIT = 4
DM_STEP = 10e-12
CM_STEP = 4e-12

# Settled readings after PD release
# A bias figure is read at least five time constants of the gate bias after
# release. 425 ns is five of the 85 ns that the earlier bias path took at
# ss_cold, and over fifteen of the present 26 ns. The idle fits start later than
# the wake fit, because the supply current holds a faster second settling for
# some 150 ns after release.
LEAST_AFTER_RELEASE = 425e-9
WAKE_FIT_START = 60e-9
WAKE_DRIFT_DB = 0.05
IDLE_FIT_START = 150e-9
IDLE_WINDOW = 1e-9
CURRENT_DRIFT = 2e-3
CURRENT_FLOOR = 1e-12
HEADROOM_DRIFT = 1e-3

# Gate-bias time constants
FAST_CHARGE_CLEAR = 40e-9
DRIVE_STEP_CLEAR = 5e-9
DRIVE_LEAST = 5e-9
GCT_LEAST = 1e-3
WAKE_REMAINDER_SHARE = 0.05

# Highest input at which the device peaks stay within the 3.0 V limit of the
# kit's model cards at ff_cold; the sweep runs past it to find P1dB and Psat
RATED_INPUT_DBM = 3.0


def emf_to_dbm(emf_peak):
    """Available power in dBm of a source with this EMF peak and 50 ohm."""
    return measure.dbm(emf_peak ** 2 / (8 * SOURCE_OHM))


def transducer_gain_db(out_peak, emf_peak):
    """Transducer gain from a 50 ohm source EMF to a 50 ohm load voltage."""
    return 20 * math.log10(2 * out_peak / emf_peak) + 10 * math.log10(
        SOURCE_OHM / LOAD_OHM)


def plateaus(t, amp, least):
    """Return (start, end, value) of each stretch of constant amp lasting least."""
    t = np.asarray(t, dtype=float)
    amp = np.asarray(amp, dtype=float)
    steady = np.abs(np.diff(amp)) <= 1e-9 * max(1.0, float(np.max(np.abs(amp))))
    found = []
    index = 0
    while index < steady.size:
        if not steady[index]:
            index += 1
            continue
        first = index
        while index < steady.size and steady[index]:
            index += 1
        if t[index] - t[first] >= least:
            found.append((float(t[first]), float(t[index]), float(amp[first])))
    if not found:
        raise ValueError("no level plateau found in the amplitude record")
    return found


class Level(NamedTuple):
    """One drive level of a record, measured over its last whole cycles."""

    start: float
    end: float
    emf: float
    output: complex

    @property
    def pin_dbm(self):
        return emf_to_dbm(self.emf)

    @property
    def pout_dbm(self):
        return output_dbm(self.output)

    @property
    def phase_deg(self):
        """Phase of the output on the source EMF, whose drive is amp * sin."""
        return math.degrees(cmath.phase(self.output / (-1j * self.emf)))


def output_dbm(amplitude):
    """Power in dBm of a peak output amplitude into the 50 ohm load."""
    return measure.dbm(measure.load_power(abs(amplitude), LOAD_OHM))


def levels(t, amp, rfout):
    """Return a Level for each stretch of constant drive in a record.

    The window is the last MEASURE_CYCLES carrier periods of each stretch,
    whose drive is v(amp) * sin(2 pi f0 t).
    """
    window = MEASURE_CYCLES / CARRIER_HZ
    found = []
    for start, end, emf in plateaus(t, amp, 1.5 * window):
        if emf <= 0:
            raise ValueError("a sweep level has no drive")
        first = end - window
        output = measure.fundamental(t, rfout, CARRIER_HZ, first, MEASURE_CYCLES)
        found.append(Level(first, end, emf, output))
    return found


def sweep(folder):
    names = ["v(amp)", "v(rfout)", "v(vsup)", "i(vidd)", "i(vib)",
             "v(xdut.dp)", "v(xdut.dn)", "v(xdut.gp)", "v(xdut.gn)"]
    data = measure.read_wrdata(Path(folder) / "sweep.dat", names)
    t = data["time"]

    # Measure each level over its last whole cycles
    pin, pout, pdc, starts = [], [], [], []
    measured = levels(t, data["v(amp)"], data["v(rfout)"])
    for level in measured:
        supply = measure.average(t, data["v(vsup)"], level.start, level.end)
        current = measure.average(t, data["i(vidd)"] + data["i(vib)"], level.start,
                                  level.end)
        pin.append(level.pin_dbm)
        pout.append(level.pout_dbm)
        pdc.append(supply * current)
        starts.append(level.start)
    pin, pout, pdc = map(np.asarray, (pin, pout, pdc))
    print(f"sweep: {pin.size} levels from {pin.min():.1f} to {pin.max():.1f} dBm")
    for level_in, level_out, power in zip(pin, pout, pdc):
        print(f"  level {level_in:6.2f} dBm in  {level_out:6.2f} dBm out  "
              f"gain {level_out - level_in:5.2f} dB  pdc {1e3 * power:6.2f} mW")

    # Compression, efficiency and saturation
    print(f"p1db_dbm = {measure.p1db(pin, pout):.4f}")
    print(f"pae_pct = {measure.pae_at(pout, pin, pdc, 8.0):.4f}")
    print(f"psat_dbm = {measure.psat(pout):.4f}")

    # Device peaks up to the rated input
    dp, dn = data["v(xdut.dp)"], data["v(xdut.dn)"]
    gp, gn = data["v(xdut.gp)"], data["v(xdut.gn)"]
    peaks = {"vds": [], "vgd": [], "vgs": []}
    stretches = plateaus(t, data["v(amp)"], 1.5 * MEASURE_CYCLES / CARRIER_HZ)
    for level, (start, end, _) in enumerate(stretches):
        for name, peak in device_peaks(t, dp, dn, gp, gn, start, end).items():
            peaks[name].append(peak)
        print(f"  level {pin[level]:6.2f} dBm in  vds {peaks['vds'][-1]:.3f} V  "
              f"vgd {peaks['vgd'][-1]:.3f} V  vgs {peaks['vgs'][-1]:.3f} V")
    rated = pin <= RATED_INPUT_DBM + 0.01
    if not rated.any():
        raise ValueError(f"no sweep level at or below the rated {RATED_INPUT_DBM} dBm input")
    for name in ("vds", "vgd", "vgs"):
        print(f"{name}_peak_v = {max(np.asarray(peaks[name])[rated]):.4f}")

    # Common-mode residue at every level after the first
    # The first level also holds the start-up of the tuned windings, so it is
    # left out; an oscillation at any drive shows at the levels around it.
    vcm = (dp + dn) / 2
    residues = []
    for index in range(1, len(pin)):
        residues.append(measure.cm_remainder(t, vcm, CARRIER_HZ, starts[index],
                                             MEASURE_CYCLES))
        print(f"  common-mode residue at {pout[index]:.2f} dBm out: "
              f"{1e3 * residues[-1]:.3f} mV")
    print(f"cm_residue_mv = {1e3 * max(residues):.4f}")


def device_peaks(t, dp, dn, gp, gn, start, end):
    """Largest |VDS|, |VGD| and |VGS| of either side of the pair from start to end."""
    peaks = {}
    for name, (left, right) in (("vds", (dp, dn)), ("vgd", (dp - gp, dn - gn)),
                                ("vgs", (gp, gn))):
        peaks[name] = max(measure.peak_between(t, left, start, end),
                          measure.peak_between(t, right, start, end))
    return peaks


class Wake(NamedTuple):
    release: float
    times: np.ndarray
    amplitudes: np.ndarray
    final: float
    emf: float
    settling: measure.Settling


def wake_record(path, final_cycles=20):
    """Output envelope after PD release and the wake time read from it, from a wake record."""
    names = ["v(rfout)", "v(pd)", "v(rfsrc)"]
    data = measure.read_wrdata(Path(path), names)
    t = data["time"]
    release = _falling_edge(t, data["v(pd)"])
    times, amplitudes = measure.envelope(t, data["v(rfout)"], CARRIER_HZ,
                                         t[0], t[-1])
    settling = measure.wake_time(times, amplitudes, release, final_cycles)
    emf = abs(measure.fundamental(t, data["v(rfsrc)"], CARRIER_HZ,
                                  t[-1] - final_cycles / CARRIER_HZ, final_cycles))
    final = float(np.mean(amplitudes[-final_cycles:]))
    return Wake(release, times, amplitudes, final, emf, settling)


def wake(folder):
    record = wake_record(Path(folder) / "wake.dat")
    settled_wake(record)
    print(f"wake: PD released at {1e9 * record.release:.3f} ns, "
          f"final output {1e3 * record.final:.3f} mV peak, "
          f"settled {record.settling.settled}")
    print(f"wake_ns = {1e9 * record.settling.time:.4f}")
    print(f"gain_tran_db = {transducer_gain_db(record.final, record.emf):.4f}")


def settled_wake(record, final_cycles=20):
    """Check that the output envelope of a wake record has settled.

    The final output, the mean of the last final_cycles cycles, must lie
    within WAKE_DRIFT_DB of the final level of an exponential fitted from
    WAKE_FIT_START after release. Returns measure.Settled, or raises
    ValueError.
    """
    _check_length(record.release, record.times[-1] + 0.5 / CARRIER_HZ)

    # Shift the 1 dB crossing by no more than 5% of a time constant
    level = float(np.mean(record.amplitudes[-final_cycles:]))
    tolerance = level * (10 ** (WAKE_DRIFT_DB / 20) - 1)
    result = measure.settled_level(record.times, record.amplitudes,
                                   record.release + WAKE_FIT_START, final_cycles,
                                   tolerance)
    _report_fit("output envelope", result,
                f"{20 * math.log10(result.level / result.fit.final):+.4f} dB")
    return result


def idle(folder):
    names = ["v(pd)", "v(vsup)", "v(vdd)", "v(ibias)", "i(vidd)", "i(vib)"]
    data = measure.read_wrdata(Path(folder) / "idle.dat", names)
    t = data["time"]
    current = data["i(vidd)"] + data["i(vib)"]
    headroom = data["v(vdd)"] - data["v(ibias)"]
    off_window, on_window = idle_windows(t, data["v(pd)"])
    release = _falling_edge(t, data["v(pd)"])
    _check_length(release, t[-1])

    # Power-down, steady from the start of the record
    off = measure.average(t, current, *off_window)
    _settled_window("power-down current", t, current, t[0], off_window,
                    max(CURRENT_DRIFT * abs(off), CURRENT_FLOOR), "A")
    print(f"pd_current_ua = {1e6 * off:.6f}")

    # Quiescent over the last 30 ns
    on = measure.average(t, current, *on_window)
    _settled_window("supply current", t, current, release + IDLE_FIT_START, on_window,
                    max(CURRENT_DRIFT * abs(on), CURRENT_FLOOR), "A")
    _settled_window("IBIAS headroom", t, headroom, release + IDLE_FIT_START, on_window,
                    HEADROOM_DRIFT, "V")
    supply = measure.average(t, data["v(vsup)"], *on_window)
    print(f"quiescent_mw = {1e3 * supply * on:.5f}")
    print(f"ibias_headroom_v = {measure.average(t, headroom, *on_window):.5f}")


def _check_length(release, end):
    if end - release < LEAST_AFTER_RELEASE:
        raise ValueError(f"the record ends {1e9 * (end - release):.1f} ns after PD "
                         f"release, under the {1e9 * LEAST_AFTER_RELEASE:.0f} ns "
                         "that the gate bias takes to settle")


def _settled_window(label, t, v, fit_start, window, tolerance, unit):
    """Check that v has settled over window, fitted in 1 ns means from fit_start."""
    start, stop = window
    last = int(round((stop - start) / IDLE_WINDOW))
    count = int(math.floor((stop - fit_start) / IDLE_WINDOW + 1e-9))
    times, means = measure.window_means(t, v, stop - count * IDLE_WINDOW, stop,
                                        IDLE_WINDOW)
    result = measure.settled_level(times, means, fit_start, last, tolerance)
    _report_fit(label, result, f"{result.drift:+.4g} {unit}")
    return result


def _report_fit(label, result, drift):
    fit = result.fit
    shape = ("flat within the tolerance" if result.flat else
             f"tau {1e9 * fit.tau:.2f} ns, {fit.spans:.2f} time constants")
    print(f"  {label}: fitted from {1e9 * fit.start:.1f} to {1e9 * fit.stop:.1f} ns, "
          f"{shape}, last windows {drift} from the fitted final")


def idle_windows(t, pd):
    """Return the power-down and quiescent windows of an idle record.

    Power-down is judged from 20 to 2 ns before PD release, and the
    quiescent state over the last 30 ns.
    """
    release = _falling_edge(t, pd)
    if release < 40e-9:
        raise ValueError("the record gives under 40 ns of power-down")
    end = float(t[-1])
    if end - release < 150e-9:
        raise ValueError("the record ends under 150 ns after release")
    return (release - 20e-9, release - 2e-9), (end - 30e-9, end)


def biastau(folder):
    names = ["v(amp)", "v(pd)", "v(xdut.gct)"]
    data = measure.read_wrdata(Path(folder) / "biastau.dat", names)
    t = data["time"]
    release = _falling_edge(t, data["v(pd)"])
    quiet_end, step = drive_step(t, data["v(amp)"], release)

    # Average GCT over whole carrier periods
    times, gct = measure.window_means(t, data["v(xdut.gct)"], t[0], t[-1],
                                      1 / CARRIER_HZ)

    # Final approach after the fast-charge phase, no RF
    wake_fit = measure.approach(times, gct, release + FAST_CHARGE_CLEAR, quiet_end,
                                GCT_LEAST)
    _report_approach("wake-up", wake_fit)

    # Recovery from the drive step
    recovery = measure.approach(times, gct, step + DRIVE_STEP_CLEAR, t[-1], GCT_LEAST)
    _report_approach("drive step", recovery)

    # Require the wake-up's remainder to be small against the recovery
    # What is left of the wake-up at the step adds a second exponential to the
    # recovery. Held under 5% of it, it moves the fitted time constant by about
    # 1% when the two are within 25% of each other, and by 4% at a factor of 2.
    remainder = abs(wake_fit.at(step) - wake_fit.final)
    print(f"  wake-up remainder at the step {1e3 * remainder:.3f} mV against a "
          f"recovery of {1e3 * abs(recovery.change):.3f} mV")
    if remainder > WAKE_REMAINDER_SHARE * abs(recovery.change):
        raise ValueError(f"GCT is still {1e3 * remainder:.3f} mV from its wake-up "
                         f"level at the drive step, over {100 * WAKE_REMAINDER_SHARE:.0f}% "
                         "of the recovery, so the bias had not settled")

    print(f"gate_tau_ns = {1e9 * recovery.tau:.4f}")
    print(f"gate_tau_wake_ns = {1e9 * wake_fit.tau:.4f}")


def drive_step(t, amp, release):
    """Return the end of the undriven stretch and the start of the top level.

    The drive must be off through PD release, and then rise in levels to its
    top one.
    """
    stretches = plateaus(t, amp, DRIVE_LEAST)
    if len(stretches) < 3:
        raise ValueError(f"the drive holds {len(stretches)} levels, where an "
                         "undriven stretch, a small level and a step up are needed")
    quiet_start, quiet_end, quiet = stretches[0]
    if quiet != 0 or not quiet_start <= release < quiet_end:
        raise ValueError("the drive is not off through PD release")
    values = [value for *_, value in stretches]
    if np.any(np.diff(values) <= 0):
        raise ValueError("the drive levels do not rise, so there is no step up")
    return quiet_end, stretches[-1][0]


def _report_approach(label, fit):
    print(f"  {label}: GCT fitted from {1e9 * fit.start:.1f} to {1e9 * fit.stop:.1f} ns, "
          f"final {1e3 * fit.final:.3f} mV, change {1e3 * fit.change:+.3f} mV, "
          f"tau {1e9 * fit.tau:.3f} ns, {1e6 * fit.residual:.1f} uV rms left over")


def cmstep(folder):
    names = ["v(pd)", "v(vsup)", "v(xdut.dp)", "v(xdut.dn)"]
    data = measure.read_wrdata(Path(folder) / "cmstep.dat", names)
    t = data["time"]
    vcm = (data["v(xdut.dp)"] + data["v(xdut.dn)"]) / 2
    release = _falling_edge(t, data["v(pd)"])
    step = _rising_edge(t, data["v(vsup)"])
    if step <= release + 40e-9:
        raise ValueError("the supply step comes under 40 ns after release")

    for name, event, stop in (("settle_pd_ns", release, step),
                              ("settle_supply_ns", step, t[-1])):
        ends, values = measure.ripple(t, vcm, event, stop)
        result = measure.settle_time(ends, values, event)
        print(f"  {name}: largest window {1e3 * np.max(values):.3f} mV, "
              f"settled {result.settled}")
        print(f"{name} = {1e9 * result.time:.4f}")


def overstress(folder):
    names = ["v(xdut.dp)", "v(xdut.dn)", "v(xdut.gp)", "v(xdut.gn)"]
    data = measure.read_wrdata(Path(folder) / "overstress.dat", names)
    t = data["time"]
    dp, dn = data["v(xdut.dp)"], data["v(xdut.dn)"]
    gp, gn = data["v(xdut.gp)"], data["v(xdut.gn)"]

    # Peaks over the last half, after the windings have rung up
    for name, peak in device_peaks(t, dp, dn, gp, gn, t[-1] / 2, t[-1]).items():
        print(f"pd_{name}_peak_v = {peak:.4f}")


def dmkick(folder):
    names = ["v(kick)", "v(xdut.dp)", "v(xdut.dn)", "v(xdut.gct)"]
    data = measure.read_wrdata(Path(folder) / "dmkick.dat", names)
    t = data["time"]
    start, end = _kick(t, data["v(kick)"])
    _check_bias(t, data["v(xdut.gct)"], start)
    result = _ring("drain difference", t, data["v(xdut.dp)"] - data["v(xdut.dn)"],
                   start, end, DM_STEP)
    print(f"dm_zeta = {result.zeta:.5f}")
    print(f"dm_ghz = {result.frequency / 1e9:.4f}")


def cmring(folder):
    names = ["v(kick)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.dp)", "v(xdut.dn)",
             "v(xdut.gct)"]
    data = measure.read_wrdata(Path(folder) / "cmring.dat", names)
    t = data["time"]
    start, end = _kick(t, data["v(kick)"])
    _check_bias(t, data["v(xdut.gct)"], start)
    results = [_ring(label, t, (data[f"v(xdut.{left})"] + data[f"v(xdut.{right})"]) / 2,
                     start, end, CM_STEP)
               for label, left, right in (("gate common mode", "gp", "gn"),
                                          ("drain common mode", "dp", "dn"))]
    worst = min(results, key=lambda result: result.zeta)
    print(f"ring_zeta = {worst.zeta:.5f}")
    print(f"ring_ghz = {worst.frequency / 1e9:.4f}")


def _kick(t, kick):
    start, end = _rising_edge(t, kick), _falling_edge(t, kick)
    if end <= start:
        raise ValueError("the kick ends before it starts")
    if start - t[0] < LEAST_BEFORE_KICK:
        raise ValueError(f"the record gives under {1e9 * LEAST_BEFORE_KICK:.1f} ns "
                         "before the kick")
    return start, end


def _check_bias(t, gct, start):
    drift = np.ptp(np.asarray(gct)[np.asarray(t) <= start - KICK_CLEAR])
    if drift > BIAS_DRIFT:
        raise ValueError(f"GCT moves by {1e3 * drift:.3f} mV before the kick, "
                         "so the bias has not settled")


def _ring(label, t, response, kick_start, kick_end, step):
    base = measure.average(t, response, t[0], kick_start)
    start = kick_end + KICK_CLEAR

    # End a growing response before it saturates
    # The fit stops where the response first leaves four times its largest
    # excursion of the first 2 ns, because a large swing is no longer linear.
    deviation = np.abs(response - base)
    early = (t >= start) & (t <= start + GROWTH_REFERENCE)
    if not early.any():
        raise ValueError("the record ends at the kick")
    beyond = np.flatnonzero((t > start + GROWTH_REFERENCE)
                            & (deviation > GROWTH_LIMIT * np.max(deviation[early])))
    stop = float(t[beyond[0]]) if beyond.size else float(t[-1])

    result = measure.ringing(t, response, start, stop, step, RESPONSE_FLOOR)
    print(f"  {label}: fitted from {1e9 * start:.3f} to {1e9 * stop:.3f} ns, "
          f"{100 * result.residual:.2f}% rms left over")
    for mode in result.modes:
        note = "" if mode.significant else "  (not significant)"
        print(f"    {mode.frequency / 1e9:8.3f} GHz  zeta {mode.zeta:8.4f}  "
              f"peak {1e3 * mode.peak:9.4f} mV{note}")
    print(f"  {label}: least damped {result.frequency / 1e9:.4f} GHz, "
          f"zeta {result.zeta:.5f}")
    return result

def sparam(folder):
    folder = Path(folder)

    # Stability over the whole sweep
    frequency, s11, s21, s12, s22 = sparameters.read(folder / "sparam_wide.dat")
    port1, port2 = sparameters.mu(s11, s21, s12, s22)
    least = np.minimum(port1, port2)
    worst = int(np.argmin(least))
    print(f"sparam: {frequency.size} points from {frequency[0] / 1e9:.2f} to "
          f"{frequency[-1] / 1e9:.2f} GHz, least mu {least[worst]:.4f} at "
          f"{frequency[worst] / 1e9:.3f} GHz")
    print(f"mu_min = {least[worst]:.5f}")

    # Carrier and band
    frequency, s11, s21, s12, s22 = sparameters.read(folder / "sparam_band.dat")
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    if not inside.any():
        raise ValueError("no point of the band record lies in the band")
    print(f"sparam: at {CARRIER_HZ / 1e9:.2f} GHz |S21| "
          f"{sparameters.db(sparameters.at(frequency, s21, CARRIER_HZ)):.3f} dB, "
          f"|S22| {sparameters.db(sparameters.at(frequency, s22, CARRIER_HZ)):.3f} dB")
    print(f"s11_db = {sparameters.db(sparameters.at(frequency, s11, CARRIER_HZ)):.4f}")
    print(f"s12_db = {sparameters.db(sparameters.at(frequency, s12, CARRIER_HZ)):.4f}")
    print(f"gain_band_db = {np.min(sparameters.db(s21[inside])):.4f}")


def _edge(t, v, rising):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    middle = (np.max(v) + np.min(v)) / 2
    if np.max(v) - np.min(v) <= 0:
        raise ValueError("the record holds no edge")
    above = v > middle
    crossings = np.flatnonzero(above[1:] & ~above[:-1] if rising
                               else ~above[1:] & above[:-1])
    if crossings.size != 1:
        raise ValueError(f"expected one {'rising' if rising else 'falling'} "
                         f"edge, found {crossings.size}")
    index = crossings[0]
    fraction = (middle - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def _falling_edge(t, v):
    return _edge(t, v, rising=False)


def _rising_edge(t, v):
    return _edge(t, v, rising=True)


BENCHES = {"sweep": sweep, "wake": wake, "idle": idle, "biastau": biastau,
           "cmstep": cmstep, "dmkick": dmkick, "cmring": cmring, "sparam": sparam,
           "overstress": overstress}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m divotpa.benchpost {'|'.join(BENCHES)}",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    BENCHES[argv[0]](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
