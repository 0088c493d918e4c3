"""Whole-channel calibration, then its response at the found code"""

import math

import numpy as np

import fixture
from fixture import PERIOD, BenchError
from measure import attenuation_db, corner_3db, read_columns

CLOCK_START = 5e-9
RELEASE = 100e-9
CYCLES = 64 + 16
COSIM = fixture.ROOT / "build" / "rtl" / "lakro_cal_cosim.so"
WAVES = ["v(rst_n)", "v(done)", "v(l_c0)", "v(l_c1)", "v(l_c2)", "v(l_c3)", "v(l_c4)", "v(l_strobe)", "v(l_chop)",
         "v(l_rst)", "v(l_int)", "v(l_calen)", "v(dec)", "v(clk)", "v(xdut.repp)", "v(xdut.repn)", "v(xdut.thh)", "v(xdut.thl)", "i(vsup)", "i(vvref)"]


def logic(vdd, folder):
    """Search logic in d_cosim, with bridges at the logic's own edges."""
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run 'make cosim' first")

    # Link the library into the run folder, because ngspice may lower the case of a path in the deck
    link = folder / "lakro_cal_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    outputs = "done l_c4 l_c3 l_c2 l_c1 l_c0 l_calen l_strobe l_chop l_int l_rst"
    digital = " ".join(f"cal_{name}" for name in outputs.split())
    return f"""* Clock and reset through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {CLOCK_START} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clk_src clk 50
cclk clk 0 50f
vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vdd})
rrst rst_src rst_n 50
crst rst_n 0 50f
* Search logic
acal_in [clk rst_n dec] [cal_clk cal_rst_n cal_cmp] lakro_cal_in
.model lakro_cal_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
acal [cal_cmp cal_rst_n cal_clk] [{digital}] lakro_cal
.model lakro_cal d_cosim(simulation="./lakro_cal_cosim.so" delay=100p)
acal_out [{digital}] [{outputs}] lakro_cal_out
.model lakro_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=100p t_fall=100p)
"""


def transient(env):
    vdd, stop = env["vdd"], RELEASE + CYCLES * PERIOD
    deck = fixture.preamble(env, "LAKRO calibration transient") + fixture.surroundings(env) + logic(vdd, env["folder"])
    deck += f""".control
save {' '.join(WAVES)}
op
print {fixture.PAIR_DEVICE}
tran 50p {stop} 0 200p
wrdata waves.txt {' '.join(WAVES)}
.endc
.end
"""
    log = fixture.run_ngspice(env["folder"], "cal_tran.sp", deck)
    data = read_columns(env["folder"] / "waves.txt", 2 * len(WAVES))
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(WAVES)}
    return fixture.printed(log, fixture.PAIR_DEVICE), data[:, 0], waves


def crossings(time, wave, level, rising=True):
    above = wave > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return [time[k] + (time[k + 1] - time[k]) * (level - wave[k]) / (wave[k + 1] - wave[k]) for k in edges]


def at(time, wave, when):
    return float(np.interp(when, time, wave))


def search_result(env, time, waves):
    """Done time, final code, each pass's code from the latched decisions, and the replica drift at the strobe."""
    half = env["vdd"] / 2
    release = crossings(time, waves["v(rst_n)"], half)
    done = crossings(time, waves["v(done)"], half)
    if not release or not done:
        raise BenchError("done never rose" if release else "reset was never released")
    clocks = np.array(crossings(time, waves["v(clk)"], half))
    done_cycles = int(np.count_nonzero((clocks > release[0]) & (clocks < done[0])))

    settle = done[0] + 4 * PERIOD
    code = sum(int(at(time, waves[f"v(l_c{bit})"], settle) > half) << bit for bit in range(5))

    # Each decision is the latched comparator output at the rising edge after the strobe
    strobes = crossings(time, waves["v(l_strobe)"], half)
    if len(strobes) != 10:
        raise BenchError(f"{len(strobes)} strobes, 10 expected")
    passes, drift, trials = [0, 0], 0.0, []
    residue = waves["v(xdut.repp)"] - waves["v(xdut.repn)"]
    threshold = waves["v(xdut.thh)"] - waves["v(xdut.thl)"]
    for k, strobe in enumerate(strobes):
        register = clocks[clocks > strobe][0]
        keep = (at(time, waves["v(dec)"], register - 0.2e-9) > half) != (at(time, waves["v(l_chop)"], strobe) > half)
        trial = sum(int(at(time, waves[f"v(l_c{bit})"], strobe) > half) << bit for bit in range(5))
        if k < 5:
            trials.append((trial, at(time, residue, strobe), at(time, threshold, strobe)))
        passes[k // 5] |= int(keep) << (4 - k % 5)
        drift = max(drift, abs(at(time, residue, register - 0.2e-9) - at(time, residue, strobe)))

    # Power while filtering, after the tuning loop has stopped
    window = (time > settle) & (time < settle + 10 * PERIOD)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few points after done to take the power")
    supply = -np.trapezoid(waves["i(vsup)"][window], time[window]) / (time[window][-1] - time[window][0])
    reference = -np.trapezoid(waves["i(vvref)"][window], time[window]) / (time[window][-1] - time[window][0])
    power = env["vdd"] * supply + fixture.VREF * reference
    values = {"code": code, "pass1_code": passes[0], "pass2_code": passes[1], "done_cycles": done_cycles,
              "strobe_drift_mv": drift * 1e3, "power_mw": power * 1e3}
    trip = trip_code(trials)
    if trip is None:
        print("no two trials of the first pass bracket the threshold, so the trip code is not interpolated")
    else:
        values["trip_code"] = trip
    return values


def trip_code(trials):
    """Code at which the first pass's residue meets the threshold, with the residue taken as 1/C(code)."""
    above = [(code, r / t) for code, r, t in trials if r > t]
    below = [(code, r / t) for code, r, t in trials if r <= t]
    if not above or not below:
        return None
    (c0, q0), (c1, q1) = max(above), min(below)
    # (28 + code) is proportional to 1 / residue, so 1 / ratio is linear in the code
    y0, y1 = 1 / q0, 1 / q1
    return c0 + (c1 - c0) * (1 - y0) / (y1 - y0)


def response(env, code):
    """AC sweep and noise of the channel with the found code held on the logic lines."""
    deck = fixture.preamble(env, "LAKRO response at the found code") + fixture.surroundings(env, "ac")
    deck += fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += f""".control
op
print {fixture.PAIR_DEVICE}
ac dec 40 1k 30meg
let gain = mag(v(outp) - v(outn))
wrdata ac.txt gain
noise v(outp,outn) vin dec 40 1k 2meg
setplot noise2
print inoise_total
.endc
.end
"""
    log = fixture.run_ngspice(env["folder"], "cal_ac.sp", deck)
    data = read_columns(env["folder"] / "ac.txt", 2)
    return fixture.printed(log, fixture.PAIR_DEVICE), data[:, 0], data[:, 1], fixture.printed(log, "inoise_total")


def main():
    env = fixture.environment()
    print(f"calibrating at {env['corner']}, vdd {env['vdd']} V, resistors x{env['rscale']}", flush=True)
    pair_tran, time, waves = transient(env)
    values = search_result(env, time, waves)
    print(f"search done: code {values['code']} (passes {values['pass1_code']} and {values['pass2_code']})", flush=True)

    pair_ac, freq, gain, noise = response(env, values["code"])
    if not math.isclose(pair_tran, pair_ac, rel_tol=1e-9, abs_tol=1e-12):
        raise BenchError(f"the two decks drew different mismatch samples (input pair Vth {pair_tran} and {pair_ac})")
    values |= {"f3db_mhz": corner_3db(freq, gain) / 1e6, "atten_10mhz_db": attenuation_db(freq, gain, 10e6),
               "passband_db": 20 * math.log10(gain[0]), "noise_uvrms": noise * 1e6, "pair_vth_v": pair_tran}
    fixture.report(values)


if __name__ == "__main__":
    fixture.main_guard(main)
