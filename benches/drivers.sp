* LAKRO drivers edges and skew
.include ../circuit/lakro_drivers.spice

vdd vdd 0 {vdd}

* logic levels with 100 ps edges
vlogic lsrc 0 pulse(0 {vdd} 1n 100p 100p 5n 12n)
rlogic lsrc l 100

xdut l l l l l l l l l l l l l l l l l rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb
+ d0 d1 d2 d3 d4 plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate0b plate1b plate2b plate3b plate4b plate5b
+ plate6b l gsm gsmb vdd 0 lakro_drivers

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

* plate select loads, two mux gates plus 200 um of wire
cplate0 plate0 0 30f
cplate1 plate1 0 30f
cplate2 plate2 0 30f
cplate3 plate3 0 30f
cplate4 plate4 0 30f
cplate5 plate5 0 30f
cplate6 plate6 0 30f
cplate0b plate0b 0 50f
cplate1b plate1b 0 50f
cplate2b plate2b 0 50f
cplate3b plate3b 0 50f
cplate4b plate4b 0 50f
cplate5b plate5b 0 50f
cplate6b plate6b 0 50f

* code line loads, switch gates plus 1 mm of wire
cd0 d0 0 0.16p
cd1 d1 0 0.22p
cd2 d2 0 0.35p
cd3 d3 0 0.60p
cd4 d4 0 1.10p

.control
save l rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4 vdd plate0 plate0b plate1 plate1b plate2 plate2b plate3 plate3b plate4 plate4b plate5 plate5b plate6 plate6b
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
foreach out rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4 plate0 plate0b plate1 plate1b plate2 plate2b plate3 plate3b plate4 plate4b plate5 plate5b plate6 plate6b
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

* plate B steps after the steering pair has switched, both from one clock edge
let plate_first = 1
foreach out plate0 plate0b plate1 plate1b plate2 plate2b plate3 plate3b plate4 plate4b plate5 plate5b plate6 plate6b
  let early = up_$out lt down_$out ? up_$out : down_$out
  if plate_first > early
    let plate_first = early
  end
end
let int_last = 0
foreach out rep_int rep_intb
  let late = up_$out > down_$out ? up_$out : down_$out
  if int_last < late
    let int_last = late
  end
end

* figures
let edge_phase_ps = edge_phase * 1e12
let edge_code_ns = edge_code * 1e9
let delay_mismatch_ps = mismatch * 1e12
let skew_ps = skew * 1e12
let rep_int_skew_ps = rep_int_skew * 1e12
let delay_rep_int_ps = up_rep_int * 1e12
let plate_after_int_ps = (plate_first - int_last) * 1e12
print edge_phase_ps edge_code_ns delay_mismatch_ps skew_ps rep_int_skew_ps delay_rep_int_ps plate_after_int_ps
.endc

.end
