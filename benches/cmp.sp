LAKRO comparator trip point and decision time

.options noinit

.param period=38.4615n

vdd vdd 0 {vdd}

* Reference and ladder, loaded by the replica's two R_rep
vref vref_src 0 1.2
rvref vref_src vref 100
xlad vref vcm thh thl plus1 plus2 plus3 minus1 minus2 minus3 0 lakro_ladder
xrep_p thh rep_mid 0 sky130_fd_pr__res_high_po w=1.41 l=31.74
xrep_n rep_mid thl 0 sky130_fd_pr__res_high_po w=1.41 l=31.74

* Replica outputs: a level for the first strobe, then reset, integration over one period and hold
* until the second strobe half a period later, as in the search
vshift shift 0 0
vfirst first 0 0.55
vsecond second 0 0.5
bprofile profile 0 v={min(max((time - 23.23n) / 38.4615n, 0), 1)}
bfirst_weight first_weight 0 v={min(max((21n - time) / 1n, 0), 1)}
bdiff diff 0 v={v(first) * v(first_weight) + v(second) * v(profile)}
brepp repp_src 0 v={0.5 + v(shift) + v(diff) / 2}
brepn repn_src 0 v={0.5 + v(shift) - v(diff) / 2}
rrepp repp_src repp 100
rrepn repn_src repn 100

* Chop levels and two strobes two clocks apart, through 100 ohm
vchop chop_src 0 0
vchopb chopb_src 0 {vdd}
rchop chop_src chop 100
rchopb chopb_src chopb 100
vstrobe strobe_src 0 pulse(0 {vdd} 4n 100p 100p {period / 2 - 100p} {2 * period})
vstrobeb strobeb_src 0 pulse({vdd} 0 4n 100p 100p {period / 2 - 100p} {2 * period})
rstrobe strobe_src strobe 100
rstrobeb strobeb_src strobeb 100

xdut repp repn thh thl chop chopb strobe strobeb dec vdd 0 lakro_cmp
cdec dec 0 5f

.control
set noaskquit
save vdd dec thh thl vcm repp repn strobe xdut.outp xdut.outn
let second_strobe = 4e-9 + 2 * 38.4615e-9
let read_time = second_strobe + 18e-9

* Read the supply from the circuit, so the deck follows the corner's vdd
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let vdd_level = $supply_value
let half_supply = vdd_level / 2

* Find the trip of repp - repn by bisection, for each chop state and replica common mode
let shifts = vector(3)
let shifts[0] = -0.02
let shifts[1] = 0
let shifts[2] = 0.02
let trips = vector(6)
let spacings = vector(6)
let drops = vector(6)
let index = 0
let chop_state = 0

* Open the window to +-64 mV, because the latch pair's offset reaches 16 mV at the gates in some samples
let window = 0.064
repeat 2
  let shift = 0
  repeat 3
    let center = 0.5 * (1 - 2 * chop_state)
    let low = center - window
    let high = center + window
    let cm_value = shifts[shift]
    let chop_value = chop_state * vdd_level
    let chopb_value = (1 - chop_state) * vdd_level
    alter vshift dc = $&cm_value
    alter vchop dc = $&chop_value
    alter vchopb dc = $&chopb_value
    repeat 14
      let middle = (low + high) / 2
      let first = middle - 0.05
      alter vsecond dc = $&middle
      alter vfirst dc = $&first
      tran 20p 100n
      let dec_end = -1
      meas tran dec_end find v(dec) at=$&read_time
      if dec_end < -0.5
        echo "ERROR: no decision read"
        quit 1
      end
      if dec_end > 0.2 * vdd_level & dec_end < 0.8 * vdd_level
        echo "ERROR: dec is not a logic level"
        quit 1
      end
      if dec_end > 0.5 * vdd_level
        let high = middle
      else
        let low = middle
      end
    end
    if low < center - window + 1e-4 | high > center + window - 1e-4
      echo "ERROR: trip outside the bisection window"
      quit 1
    end
    let tap_spacing = -1
    let spacing_wave = v(thh) - v(thl)
    meas tran tap_spacing find spacing_wave at=$&read_time
    if tap_spacing < 0
      echo "ERROR: no tap spacing read"
      quit 1
    end

    * Refer the trip to the replica nodes, behind the source resistors that carry the sum currents
    let rep_node = 99
    let rep_wave = v(repp) - v(repn)
    meas tran rep_node find rep_wave at=$&read_time
    if rep_node > 9
      echo "ERROR: no replica differential read"
      quit 1
    end
    let drops[index] = middle - rep_node
    let trip_now = (low + high) / 2 - drops[index]
    let trips[index] = trip_now
    let spacings[index] = tap_spacing
    echo "chop $&chop_state, common mode $&cm_value: trip $&trip_now V against taps $&tap_spacing V"
    let index = index + 1
    let shift = shift + 1
  end
  let chop_state = chop_state + 1
end

* Offsets against the thresholds and their shift with the common mode
let trip_offset_mv = (trips[1] - spacings[1]) * 1000
let trip_offset_chop_mv = (trips[4] + spacings[4]) * 1000
let shift_values = abs(vector(4))
let shift_values[0] = abs(trips[0] - trips[1]) * 1000
let shift_values[1] = abs(trips[2] - trips[1]) * 1000
let shift_values[2] = abs(trips[3] - trips[4]) * 1000
let shift_values[3] = abs(trips[5] - trips[4]) * 1000
let trip_shift_mv = vecmax(shift_values)
print trip_offset_mv trip_offset_chop_mv trip_shift_mv

* Half the difference of the two chop states: each state decides on its own pair of sums, so their
* ratio errors stay after the two passes are averaged, and the latch's offset does not
let sums_residual_mv = (trip_offset_mv - trip_offset_chop_mv) / 2
let sums_residual_pct = sums_residual_mv / (spacings[1] * 10)
print sums_residual_mv sums_residual_pct

* Decision time with 1 mV above the trip, dec low from the first strobe
let over = trips[1] + drops[1] + 0.001
let first = trips[1] + drops[1] - 0.02
alter vshift dc = 0
alter vchop dc = 0
alter vchopb dc = $&vdd_level
alter vsecond dc = $&over
alter vfirst dc = $&first
tran 5p 100n
let strobe_time = -1
let dec_time = -1
meas tran strobe_time when v(strobe)=$&half_supply rise=2

* Count dec's crossings from the second strobe on, because the operating point can leave the NAND
* latch near half the supply until the first strobe
if strobe_time > 0
  meas tran dec_time when v(dec)=$&half_supply rise=1 td=$&strobe_time
end
if strobe_time < 0 | dec_time < strobe_time
  echo "ERROR: dec did not rise after the second strobe"
  quit 1
end
let decision_ns = (dec_time - strobe_time) * 1e9
print decision_ns
.endc
.end
