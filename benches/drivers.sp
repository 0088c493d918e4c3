* LAKRO drivers edges and skew
.include ../circuit/lakro_drivers.spice

vdd vdd 0 {vdd}

* logic levels with 100 ps edges
vlogic lsrc 0 pulse(0 {vdd} 1n 100p 100p 5n 12n)
rlogic lsrc l 100

xdut l l l l l l l l l l rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb
+ d0 d1 d2 d3 d4 vdd 0 lakro_drivers

* phase line loads
crep_rst rep_rst 0 60f
crep_rstb rep_rstb 0 60f
crep_int rep_int 0 260f
crep_intb rep_intb 0 260f
cchop chop 0 500f
cchopb chopb 0 500f
cstrobe strobe 0 40f
cstrobeb strobeb 0 40f
ccal_en cal_en 0 20f
ccal_enb cal_enb 0 20f

* code line loads, switch gates plus 1 mm of wire
cd0 d0 0 0.16p
cd1 d1 0 0.22p
cd2 d2 0 0.35p
cd3 d3 0 0.60p
cd4 d4 0 1.10p

.control
save l rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4 vdd
tran 1p 11n
meas tran supply find v(vdd) at=0.5n
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply
let edge_phase = 0
let edge_code = 0
let mismatch = 0
let skew = 0

* edges and delays of every output
foreach out rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4
  meas tran rise_$out trig v($out) val=$&low rise=1 targ v($out) val=$&high rise=1
  meas tran fall_$out trig v($out) val=$&high fall=1 targ v($out) val=$&low fall=1
  meas tran up_$out trig v(l) val=$&mid cross=1 targ v($out) val=$&mid cross=1
  meas tran down_$out trig v(l) val=$&mid cross=2 targ v($out) val=$&mid cross=2
  let worst = rise_$out > fall_$out ? rise_$out : fall_$out
  let gap = abs(up_$out - down_$out)
  if mismatch < gap
    let mismatch = gap
  end
  let is_code = 0
  foreach code d0 d1 d2 d3 d4
    if $out eq $code
      let is_code = 1
    end
  end
  if is_code = 1
    if edge_code < worst
      let edge_code = worst
    end
  else
    if edge_phase < worst
      let edge_phase = worst
    end
  end
end

* crossover of each true and complement pair
foreach pair rep_rst rep_int chop strobe cal_en
  meas tran on_$pair trig v($pair) val=$&mid cross=1 targ v({$pair}b) val=$&mid cross=1
  meas tran off_$pair trig v($pair) val=$&mid cross=2 targ v({$pair}b) val=$&mid cross=2
  let worst = abs(on_$pair) > abs(off_$pair) ? abs(on_$pair) : abs(off_$pair)
  if skew < worst
    let skew = worst
  end
end
let rep_int_skew = abs(on_rep_int) > abs(off_rep_int) ? abs(on_rep_int) : abs(off_rep_int)

* figures
let edge_phase_ps = edge_phase * 1e12
let edge_code_ns = edge_code * 1e9
let delay_mismatch_ps = mismatch * 1e12
let skew_ps = skew * 1e12
let rep_int_skew_ps = rep_int_skew * 1e12
let delay_rep_int_ps = up_rep_int * 1e12
print edge_phase_ps edge_code_ns delay_mismatch_ps skew_ps rep_int_skew_ps delay_rep_int_ps
.endc

.end
