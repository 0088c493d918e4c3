LAKRO search logic through d_cosim against a behavioural replica

.param vdd=1.8
.param period=38.4615n
.param rho=1.0
.param offset_mv=0
.param cu=125f
.param rrep={rho * period / (40 * cu)}

vdd vdd 0 {vdd}

* Clock and reset through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {period / 2 - 100p} {period})
rclk clk_src clk 50
cclk clk 0 50f
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 50f

* Search logic through d_cosim, with the external code held off
vext ext_low 0 0
acal_in [clk rst_n dec ext_low ext_low ext_low ext_low ext_low ext_low]
+ [cal_clk cal_rst_n cal_cmp cal_use_ext cal_ext4 cal_ext3 cal_ext2 cal_ext1 cal_ext0] lakro_cal_in
.model lakro_cal_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
acal [cal_ext4 cal_ext3 cal_ext2 cal_ext1 cal_ext0 cal_use_ext cal_cmp cal_rst_n cal_clk] [cal_p6 cal_p5 cal_p4 cal_p3 cal_p2 cal_p1 cal_p0 cal_done cal_c4 cal_c3
+ cal_c2 cal_c1 cal_c0 cal_calen cal_strobe cal_chop cal_int cal_rst] lakro_cal
.model lakro_cal d_cosim(simulation="build/rtl/lakro_cal_cosim.so" delay=100p)
acal_out [cal_p6 cal_p5 cal_p4 cal_p3 cal_p2 cal_p1 cal_p0 cal_done cal_c4 cal_c3 cal_c2 cal_c1 cal_c0
+ cal_calen cal_strobe cal_chop cal_int cal_rst] [l_plate6 l_plate5 l_plate4 l_plate3 l_plate2 l_plate1 l_plate0
+ done l_c4 l_c3 l_c2 l_c1 l_c0 l_calen l_strobe l_chop l_int l_rst] lakro_cal_out
.model lakro_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f
+ t_rise=100p t_fall=100p)

* Replica stand-in, only for this deck
* The charge of one reference period on 1 pF is divided by C(code), plate B adds (index - 3) quarters
* of a unit's charge at the threshold, and the chopped pass inverts the residue as the swapped
* replica input and thresholds do.
bint 0 charge i={0.6 / rrep * v(l_int) / vdd}
ccharge charge 0 1p
srst charge 0 l_rst 0 reset_switch
.model reset_switch sw(vt={vdd / 2} vh=0 ron=10 roff=1e12)
bcode code 0 v={(v(l_c0) + 2 * v(l_c1) + 4 * v(l_c2) + 8 * v(l_c3) + 16 * v(l_c4)) / vdd}
bplate plate 0 v={(v(l_plate1) + 2 * v(l_plate2) + 3 * v(l_plate3) + 4 * v(l_plate4) + 5 * v(l_plate5)
+ + 6 * v(l_plate6)) / vdd - 3}
brep rep 0 v={(v(charge) * 1p / cu + (1 - 2 * v(l_chop) / vdd) * 0.6 * v(plate) / 4) / (28 + v(code))}
bresidue residue 0 v={(1 - 2 * v(l_chop) / vdd) * (v(rep) - 0.6) + offset_mv * 1m}

* Comparator stand-in, held by a latch while strobe is low
acmp_in [residue] [residue_d] cmp_in
.model cmp_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
astrobe_in [l_strobe] [strobe_d] strobe_in
.model strobe_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
alatch residue_d strobe_d null null dec_d dec_n latch
.model latch d_dlatch(data_delay=200p enable_delay=200p set_delay=200p reset_delay=200p
+ rise_delay=1p fall_delay=1p ic=0)
adec [dec_d] [dec] dec_out
.model dec_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f
+ t_rise=100p t_fall=100p)

.tran 50p 2.8u

.control
save clk rst_n done l_c0 l_c1 l_c2 l_c3 l_c4 l_strobe l_chop l_int l_rst l_calen dec rep code plate
set period = 38.4615e-9
run

* Count clock edges from release to done
* A failed meas keeps the value it had, so each one starts from -1 and is checked.
let t_release = -1
let t_done = -1
let t_first_edge = -1
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
if t_release < 0 | t_done < t_release
  echo "ERROR: done never rose"
  quit 1
end
meas tran t_first_edge when v(clk)=0.9 rise=1 td=$&t_release
if t_first_edge < t_release
  echo "ERROR: no clock edge after the release"
  quit 1
end
let done_cycles = floor((t_done - t_first_edge) / $period + 0.5) + 1
let code_final = floor(v(code)[length(v(code)) - 1] + 0.5)
print done_cycles code_final

* Check the integration window
let int_rise = -1
let int_fall = -1
meas tran int_rise when v(l_int)=0.9 rise=1
meas tran int_fall when v(l_int)=0.9 fall=1
if int_rise < 0 | int_fall < int_rise
  echo "ERROR: no integration window"
  quit 1
end
let window_ns = (int_fall - int_rise) * 1e9
print window_ns

* Reconstruct each pass from its decisions: five whole-code bits, then two fractional ones
let pass1 = 0
let pass2 = 0
let trial = 0
repeat 14
  let edge = t_first_edge + (18 + 3 * trial + 3) * $period - 0.2e-9
  meas tran decision find v(dec) at=$&edge
  let kept = 0
  if decision > 0.9
    let kept = 1
  end
  if trial >= 7
    let kept = 1 - kept
  end
  let step = trial % 7
  let weight = 2 ^ (6 - step)
  if step = 5
    let weight = 2
  end
  if step = 6
    let weight = 1
  end
  if trial >= 7
    let pass2 = pass2 + kept * weight
  else
    let pass1 = pass1 + kept * weight
  end
  let trial = trial + 1
end
print pass1 pass2
rusage time
.endc
.end
