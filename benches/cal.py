"""Whole-channel calibration, then its response at the found code"""

import math
import re
from pathlib import Path

import numpy as np

import fixture
from fixture import PERIOD, BenchError
from measure import attenuation_db, corner_3db, read_columns

CLOCK_START = 5e-9
RELEASE = 100e-9
DONE_EDGE = 61
SETTLE_PERIODS = 4
POWER_PERIODS = 10
GSM_POWER_START = 1e-6
GSM_POWER_STOP = 2e-6
STEP_CAP = 200e-12
RAMP_LEAD = 1e-9
TARGET = 2.0e6
TRIALS = 7
WHOLE_TRIALS = 5
RSCALE_TOLERANCE = 0.005
COSIM = fixture.ROOT / "build" / "rtl" / "lakro_cal_cosim.so"
PLATE_LINES = [f"l_plate{index}" for index in range(7)]
WAVES = ["v(rst_n)", "v(done)", "v(l_c0)", "v(l_c1)", "v(l_c2)", "v(l_c3)", "v(l_c4)", "v(l_strobe)", "v(l_chop)",
         "v(dec)", "v(clk)", "v(xdut.repp)", "v(xdut.repn)", "v(xdut.thh)", "v(xdut.thl)", "v(xdut.xrep.platep)",
         "v(xdut.xrep.platen)", "i(vsup)", "i(vvref)"]
MARGIN = "@m.xdut.xrep.xint.{}.msky130_fd_pr__nfet_01v8_lvt[{}]"


def output_devices(netlist):
    """Paths inside the replica's core of the two output-stage NMOS, by drain net in a drawn core."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+lakro_intcore\b.*?^\.ends", text, re.M | re.I | re.S)
    if not found:
        return ["xota.xm5p", "xota.xm5n"]
    devices = {}
    for line in found[0].splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0][0] == "x" and words[1] in ("drvp", "drvn") and words[3] == "vss" \
                and words[5] == "sky130_fd_pr__nfet_01v8_lvt":
            devices.setdefault(words[1], words[0])
    if len(devices) != 2:
        raise BenchError("the drawn lakro_intcore has no nfet_01v8_lvt from drvp and from drvn to vss")
    return [devices["drvp"], devices["drvn"]]


def margin_vectors(netlist):
    return [MARGIN.format(device, quantity) for device in output_devices(netlist) for quantity in ("vds", "vdsat")]


def clock_file(folder, stop):
    """Clock and reset as rows of d_source: time, then the state of each."""
    count = int((stop - CLOCK_START) / (PERIOD / 2)) + 2
    events = [(CLOCK_START + k * PERIOD / 2, "clk", 1 - k % 2) for k in range(count)] + [(RELEASE, "rst", 1)]
    state = {"clk": 0, "rst": 0}
    rows = ["0 0s 0s"]
    for when, name, level in sorted(events):
        state[name] = level
        rows.append(f"{when:.15e} {state['clk']}s {state['rst']}s")
    (folder / "clock.txt").write_text("\n".join(rows) + "\n")


def logic(vdd, folder, stop):
    """Search logic in d_cosim, with bridges at the logic's own edges."""
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run 'make cosim' first")

    # Link the library into the run folder, because ngspice may lower the case of a path in the deck
    link = folder / "lakro_cal_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    clock_file(folder, stop)
    outputs = " ".join(PLATE_LINES[::-1]) + " done l_c4 l_c3 l_c2 l_c1 l_c0 l_calen l_strobe l_chop l_int l_rst"
    digital = " ".join(f"cal_{name}" for name in outputs.split())

    # Feed the logic its clock and reset as events. Through a bridge an analog edge arrives only at the next
    # time point, so the grid moved every logic edge, and with it each integration, by up to 38 ps.
    return f"""* Clock and reset, digital into the logic, with analog copies for the measures
aclock [cal_clk cal_rst_n] lakro_clock
.model lakro_clock d_source(input_file="clock.txt")
aclock_copy [cal_clk cal_rst_n] [clk rst_n] lakro_cal_out
* Search logic, with the external code held off
vext ext_low 0 0
acal_in [dec ext_low ext_low ext_low ext_low ext_low ext_low]
+ [cal_cmp cal_use_ext cal_ext4 cal_ext3 cal_ext2 cal_ext1 cal_ext0] lakro_cal_in
.model lakro_cal_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
acal [cal_ext4 cal_ext3 cal_ext2 cal_ext1 cal_ext0 cal_use_ext cal_cmp cal_rst_n cal_clk] [{digital}] lakro_cal
.model lakro_cal d_cosim(simulation="./lakro_cal_cosim.so" delay=100p)
acal_out [{digital}] [{outputs}] lakro_cal_out
.model lakro_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=100p t_fall=100p)
"""


def stop_time():
    """End of the power window after done, which rises on the 61st rising edge after the release."""
    first = math.ceil((RELEASE - CLOCK_START) / PERIOD)
    return CLOCK_START + (first + DONE_EDGE - 1 + SETTLE_PERIODS + POWER_PERIODS) * PERIOD + 2e-9


def transient(env):
    vdd, stop = env["vdd"], stop_time()
    vectors = WAVES + [f"v({line})" for line in PLATE_LINES] + margin_vectors(env["netlist"])
    deck = fixture.preamble(env, "LAKRO calibration transient") + fixture.surroundings(env, gsm=env["gsm_search"])
    deck += logic(vdd, env["folder"], stop)

    # Every logic edge is a breakpoint and the truncation error sets the step through each trial, so the
    # cap binds only where the circuit holds. KLU is faster on this deck; the response deck keeps Sparse,
    # because KLU breaks .noise.
    deck += f""".option klu
.control
save {' '.join(vectors)}
op
print {fixture.MISMATCH_DEVICE}
tran 50p {stop} 0 {STEP_CAP}
rusage trantime tranpoints accept rejected
wrdata waves.txt {' '.join(vectors)}
.endc
.end
"""
    log = fixture.run_ngspice(env["folder"], "cal_tran.sp", deck)
    data = read_columns(env["folder"] / "waves.txt", 2 * len(vectors))
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(vectors)}
    return fixture.printed(log, fixture.MISMATCH_DEVICE), data[:, 0], waves


def crossings(time, wave, level, rising=True):
    above = wave > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return [time[k] + (time[k + 1] - time[k]) * (level - wave[k]) / (wave[k + 1] - wave[k]) for k in edges]


def at(time, wave, when):
    return float(np.interp(when, time, wave))


def mean_over(time, wave, start, stop):
    """Mean of a wave over exactly start to stop, its ends interpolated, so the grid does not set the window."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[at(time, wave, start)], wave[inside], [at(time, wave, stop)]])
    return float(np.trapezoid(values, points) / (stop - start))


def search_result(env, time, waves):
    """Done time, final code, each pass's result, and the replica at the strobes."""
    missing = [name for name in WAVES + [f"v({line})" for line in PLATE_LINES] if name not in waves]
    pairs = [name for name in waves if name.endswith("[vds]") and name.replace("[vds]", "[vdsat]") in waves]
    if missing or not pairs:
        raise BenchError(f"the record lacks {', '.join(missing) or 'the output devices Vds and Vdsat'}")
    half = env["vdd"] / 2
    release = crossings(time, waves["v(rst_n)"], half)
    done = crossings(time, waves["v(done)"], half)
    if not release or not done:
        raise BenchError("done never rose" if release else "reset was never released")
    clocks = np.array(crossings(time, waves["v(clk)"], half))
    done_cycles = int(np.count_nonzero((clocks > release[0]) & (clocks < done[0])))

    settle = done[0] + SETTLE_PERIODS * PERIOD
    code = sum(int(at(time, waves[f"v(l_c{bit})"], settle) > half) << bit for bit in range(5))

    # Read every trial at its strobe, and its decision latched at the next rising edge
    strobes = crossings(time, waves["v(l_strobe)"], half)
    if len(strobes) != 2 * TRIALS:
        raise BenchError(f"{len(strobes)} strobes, {2 * TRIALS} expected")
    residue = waves["v(xdut.repp)"] - waves["v(xdut.repn)"]
    threshold = waves["v(xdut.thh)"] - waves["v(xdut.thl)"]
    lowest = np.minimum(waves["v(xdut.repp)"], waves["v(xdut.repn)"])
    devices = [(name, name.replace("[vds]", "[vdsat]")) for name in pairs]
    trials, drift, settling = [], 0.0, 0.0
    for k, strobe in enumerate(strobes):
        register = clocks[clocks > strobe][0]
        chopped = at(time, waves["v(l_chop)"], strobe) > half
        keep = (at(time, waves["v(dec)"], register - 0.2e-9) > half) != chopped
        trial = sum(int(at(time, waves[f"v(l_c{bit})"], strobe) > half) << bit for bit in range(5))
        margin = min(at(time, waves[drain], strobe) - at(time, waves[saturation], strobe) for drain, saturation in devices)
        ramp = at(time, residue, clocks[clocks < strobe][-1] - RAMP_LEAD)
        trials.append({"code": trial, "keep": keep, "chop": chopped, "residue": at(time, residue, strobe), "ramp": ramp,
                       "threshold": at(time, threshold, strobe), "low": at(time, lowest, strobe), "margin": margin})
        drift = max(drift, abs(at(time, residue, register - 0.2e-9) - at(time, residue, strobe)))
        for plate in ("v(xdut.xrep.platep)", "v(xdut.xrep.platen)"):
            settling = max(settling, abs(at(time, waves[plate], register - 0.2e-9) - at(time, waves[plate], strobe)))

    # Plate input of each trial, one step away from vcm in the fractional ones
    for k, strobe in enumerate(strobes):
        if k % TRIALS < WHOLE_TRIALS:
            trials[k]["plate"] = fixture.PLATE_VCM
            continue
        selected = [index for index, line in enumerate(PLATE_LINES) if at(time, waves[f"v({line})"], strobe) > half]
        if len(selected) != 1 or selected[0] == fixture.PLATE_VCM:
            raise BenchError(f"trial {k + 1} selects plate inputs {selected}, not one step away from vcm")
        edge, plate = clocks[clocks < strobe][-1], waves["v(xdut.xrep.platep)"]
        if abs(at(time, plate, strobe) - at(time, plate, edge)) < trials[k]["threshold"] / 16:
            raise BenchError(f"plate B did not move in trial {k + 1}")
        trials[k]["plate"] = selected[0]
    shift_error = plate_shift_error(trials)

    # Power while filtering, after the tuning loop has stopped
    closing = settle + POWER_PERIODS * PERIOD
    if time[-1] < closing:
        raise BenchError(f"the record ends {(closing - time[-1]) * 1e9:.1f} ns before the power window closes")
    if np.count_nonzero((time > settle) & (time < closing)) < 10:
        raise BenchError("too few points after done to take the power")
    supply = -mean_over(time, waves["i(vsup)"], settle, closing)
    reference = -mean_over(time, waves["i(vvref)"], settle, closing)
    power = env["vdd"] * supply + fixture.VREF * reference

    results = pass_results(trials)
    if code != search_code(results):
        raise BenchError(f"code {code} on the lines is not the search's {search_code(results)} from passes {results}")
    decision = [trial for k, trial in enumerate(trials) if k % TRIALS >= WHOLE_TRIALS]
    values = {"code": code, "pass1_code": search_code([results[0]] * 2), "pass2_code": search_code([results[1]] * 2),
              "pass1_result": results[0], "pass2_result": results[1], "done_cycles": done_cycles,
              "strobe_drift_mv": drift * 1e3, "plate_settle_mv": settling * 1e3,
              "plate_shift_error_pct": shift_error * 100,
              "rep_low_v": min(trial["low"] for trial in trials),
              "rep_margin_mv": min(trial["margin"] for trial in decision) * 1e3, "power_mw": power * 1e3}
    trip = trip_code(trials)
    if trip is None:
        print("no two whole-code trials of a pass bracket the threshold, so the trip code is not interpolated")
    else:
        values["trip_code"] = trip
    return values


def plate_shift_error(trials):
    """Largest error of the replica's step at plate B over the fractional trials.

    Each fractional trial is read against the whole-code trial of its pass at the same code, as the
    replica's rise from its ramp 1 ns before the integrating edge to the strobe. Both ends lie where
    the grid does not decide the value, and the difference leaves out what the two integrations did
    apart, so only the plate's charge remains. Plate input k moves the replica by (k - 3) / 4 of the
    threshold over the 28 + code units of its bank.
    """
    worst = None
    for k, trial in enumerate(trials):
        if k % TRIALS < WHOLE_TRIALS:
            continue
        number = k // TRIALS
        same = [other for index, other in enumerate(trials[number * TRIALS:(number + 1) * TRIALS])
                if index < WHOLE_TRIALS and other["code"] == trial["code"]]
        if not same:
            raise BenchError(f"pass {number + 1} has no whole-code trial at code {trial['code']} "
                             f"to read the plate step of trial {k + 1} against")
        step = trial["residue"] - trial["ramp"] - (same[0]["residue"] - same[0]["ramp"])
        expected = (trial["plate"] - fixture.PLATE_VCM) / 4 * trial["threshold"] / (28 + trial["code"])
        if expected == 0:
            raise BenchError(f"trial {k + 1} has no plate step to read")
        error = abs(step / expected - 1)
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise BenchError("no fractional trial to read the plate step from")
    return worst


def pass_results(trials):
    """Each pass's 7-bit result 4 n + f from its five whole-code and two fractional decisions."""
    if len(trials) != 2 * TRIALS:
        raise BenchError(f"{len(trials)} trials, {2 * TRIALS} expected")
    results = []
    for number in range(2):
        own = trials[number * TRIALS:(number + 1) * TRIALS]
        if any(trial["chop"] != bool(number) for trial in own):
            raise BenchError(f"pass {number + 1} does not hold the chop at {number}")
        whole = 0
        for k, trial in enumerate(own[:WHOLE_TRIALS]):
            bit = 1 << (WHOLE_TRIALS - 1 - k)
            if trial["code"] != whole | bit:
                raise BenchError(f"pass {number + 1}, trial {k + 1} tried code {trial['code']}, not {whole | bit}")
            whole |= bit if trial["keep"] else 0
        for k, trial in enumerate(own[WHOLE_TRIALS:]):
            if trial["code"] != min(whole + 1, 31):
                raise BenchError(f"pass {number + 1}, fractional trial {k + 1} tried code {trial['code']}, "
                                 f"not {min(whole + 1, 31)}")
        fraction = 2 * int(own[WHOLE_TRIALS]["keep"]) + int(own[WHOLE_TRIALS + 1]["keep"])
        results.append(4 * whole + fraction)
    return results


def search_code(results):
    """The code from the sum of both passes, rounded half up on the 1/8 grid and clamped at 31."""
    if len(results) != 2 or any(not 0 <= result <= 127 for result in results):
        raise BenchError(f"pass results {results} are not two 7-bit numbers")
    return min((sum(results) + 4) >> 3, 31)


def trip_code(trials):
    """Mean over the passes of the code at which the replica meets the threshold.

    Only whole-code trials count, because the fractional ones add the plate's charge. The magnitude of
    the residue goes as 1 / C(code), so 1 / ratio is linear in the code. A pass whose trials do not
    bracket the threshold is left out.
    """
    trips = []
    for number in range(2):
        own = [trial for k, trial in enumerate(trials) if k // TRIALS == number and k % TRIALS < WHOLE_TRIALS]
        ratios = [(trial["code"], abs(trial["residue"]) / trial["threshold"]) for trial in own]
        above = [(code, ratio) for code, ratio in ratios if ratio > 1]
        below = [(code, ratio) for code, ratio in ratios if ratio <= 1]
        if not above or not below:
            continue
        (c0, q0), (c1, q1) = max(above), min(below)
        y0, y1 = 1 / q0, 1 / q1
        trips.append(c0 + (c1 - c0) * (1 - y0) / (y1 - y0))
    return sum(trips) / len(trips) if trips else None


def ideal_code(code, corner):
    """Code at which the filter would sit at 2.0 MHz, from its corner at the code found."""
    if not 0 <= code <= 31 or not corner > 0:
        raise BenchError(f"no ideal code from code {code} and corner {corner}")
    return (28 + code) * corner / TARGET - 28


def response(env, code):
    """AC sweep and noise of the channel with the found code held, in each mode, and the GSM power."""
    vdd = env["vdd"]
    deck = fixture.preamble(env, "LAKRO response at the found code") + fixture.surroundings(env, "ac")
    deck += fixture.held_logic(vdd, fixture.code_levels(code))
    deck += f""".control
op
print {fixture.MISMATCH_DEVICE}
ac dec 40 1k 30meg
let gain = mag(v(outp) - v(outn))
wrdata ac.txt gain
noise v(outp,outn) vin dec 40 1k 2meg
setplot noise2
print inoise_total

* Raise the mode pin, same code
alter vgsm dc = {vdd}
op
ac dec 40 1k 3meg
let gain_gsm = mag(v(outp) - v(outn))
wrdata ac_gsm.txt gain_gsm
noise v(outp,outn) vin dec 40 1k 100k
setplot noise4
let inoise_gsm = inoise_total
print inoise_gsm

* Take the GSM idle current from a transient, because a failed operating point would pass silently
tran 10n {GSM_POWER_STOP:g}
meas tran supply_gsm avg i(vsup) from={GSM_POWER_START:g} to={GSM_POWER_STOP:g}
meas tran reference_gsm avg i(vvref) from={GSM_POWER_START:g} to={GSM_POWER_STOP:g}
print supply_gsm reference_gsm
.endc
.end
"""
    log = fixture.run_ngspice(env["folder"], "cal_ac.sp", deck)
    wcdma = read_columns(env["folder"] / "ac.txt", 2)
    gsm = read_columns(env["folder"] / "ac_gsm.txt", 2)
    power = -(vdd * fixture.printed(log, "supply_gsm") + fixture.VREF * fixture.printed(log, "reference_gsm"))
    return {"sample": fixture.printed(log, fixture.MISMATCH_DEVICE), "freq": wcdma[:, 0], "gain": wcdma[:, 1],
            "noise": fixture.printed(log, "inoise_total"), "freq_gsm": gsm[:, 0], "gain_gsm": gsm[:, 1],
            "noise_gsm": fixture.printed(log, "inoise_gsm"), "power_gsm": power}


def gsm_figures(sweep):
    """Corner, alternate-channel attenuation, peaking, noise and power of the GSM bandwidth."""
    freq, gain = sweep["freq_gsm"], sweep["gain_gsm"]
    passband = 20 * math.log10(gain[0])
    peaking = 20 * math.log10(max(gain[freq < corner_3db(freq, gain)])) - passband
    return {"f3db_gsm_khz": corner_3db(freq, gain) / 1e3, "atten_400khz_gsm_db": attenuation_db(freq, gain, 400e3),
            "passband_gsm_db": passband, "peaking_gsm_db": peaking, "noise_gsm_uvrms": sweep["noise_gsm"] * 1e6,
            "power_gsm_mw": sweep["power_gsm"] * 1e3}


def main():
    env = fixture.environment()
    mode = "GSM" if env["gsm_search"] else "WCDMA"
    print(f"calibrating at {env['corner']}, vdd {env['vdd']} V, resistors x{env['rscale']}, {mode} during the search",
          flush=True)

    # Check the resistor scale on one unit before the long transient
    scale = {}
    if env["rscale"] != 1.0:
        scale["rscale_measured"] = fixture.measured_rscale(env)
        print(f"one unit scales by {scale['rscale_measured']:.4f}", flush=True)
        if abs(scale["rscale_measured"] / env["rscale"] - 1) > RSCALE_TOLERANCE:
            raise BenchError(f"one unit scales by {scale['rscale_measured']:.4f}, not the asked {env['rscale']}")

    sample_tran, time, waves = transient(env)
    values = search_result(env, time, waves)
    print(f"search done: code {values['code']} (passes {values['pass1_code']} and {values['pass2_code']})", flush=True)

    sweep = response(env, values["code"])
    sample_ac, freq, gain = sweep["sample"], sweep["freq"], sweep["gain"]
    if not math.isclose(sample_tran, sample_ac, rel_tol=1e-9, abs_tol=1e-12):
        raise BenchError(f"the two decks drew different mismatch samples (bias device Vth {sample_tran} and {sample_ac})")
    corner = corner_3db(freq, gain)
    values |= {"f3db_mhz": corner / 1e6, "atten_10mhz_db": attenuation_db(freq, gain, 10e6),
               "passband_db": 20 * math.log10(gain[0]), "noise_uvrms": sweep["noise"] * 1e6, "bias_vth_v": sample_tran,
               "core_vg_ff": fixture.drawn_core_ff(env["netlist"]),
               "ideal_code": ideal_code(values["code"], corner)}
    if "trip_code" in values:
        values["trip_error"] = values["trip_code"] - values["ideal_code"]
    values |= gsm_figures(sweep)
    fixture.report(scale | values)


if __name__ == "__main__":
    fixture.main_guard(main)
