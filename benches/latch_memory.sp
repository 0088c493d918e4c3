LAKRO comparator memory of the previous decision

.options noinit

.param period=38.4615n

vdd vdd 0 {vdd}

* Reference and ladder, loaded by the replica's two R_rep
vref vref_src 0 1.2
rvref vref_src vref 100
xlad vref vcm thh thl plus1 plus2 plus3 minus1 minus2 minus3 0 lakro_ladder
xrep_p thh rep_mid 0 sky130_fd_pr__res_high_po w=1.41 l=31.74
xrep_n rep_mid thl 0 sky130_fd_pr__res_high_po w=1.41 l=31.74

* Replica outputs as in one trial of the search: the previous level until the first strobe falls,
* reset for one period, integration over one period and hold for half a period to the second strobe
vfirst first 0 0.25
vsecond second 0 0.5
bfirst_weight first_weight 0 v={min(max((24.23n - time) / 1n, 0), 1)}
bprofile profile 0 v={min(max((time - 61.69n) / 38.4615n, 0), 1)}
bdiff diff 0 v={v(first) * v(first_weight) + v(second) * v(profile)}
brepp repp_src 0 v={0.5 + v(diff) / 2}
brepn repn_src 0 v={0.5 - v(diff) / 2}
rrepp repp_src repp 100
rrepn repn_src repn 100

* Chop levels and two strobes three clocks apart, through 100 ohm
vchop chop_src 0 0
vchopb chopb_src 0 {vdd}
rchop chop_src chop 100
rchopb chopb_src chopb 100
vstrobe strobe_src 0 pulse(0 {vdd} 4n 100p 100p {period / 2 - 100p} {3 * period})
vstrobeb strobeb_src 0 pulse({vdd} 0 4n 100p 100p {period / 2 - 100p} {3 * period})
rstrobe strobe_src strobe 100
rstrobeb strobeb_src strobeb 100

xdut repp repn thh thl chop chopb strobe strobeb dec vdd 0 lakro_cmp
cdec dec 0 5f

.control
set noaskquit
save vdd dec
let second_strobe = 4e-9 + 3 * 38.4615e-9
let read_time = second_strobe + 18e-9
let stop_time = read_time + 2e-9

* Read the supply from the circuit, so the deck follows the corner's vdd
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let vdd_level = $supply_value

* Previous inputs: a small one just below the trip, and large ones either side of it as in the first
* trials of a search
let small_step = -0.005
let large_steps = vector(2)
let large_steps[0] = -0.25
let large_steps[1] = 0.25
let window = 0.06
let narrow = 0.002
let shifts = vector(4)

* Declare the loop's vectors in the constant plot, where they outlive each transient's plot
let center = 0
let chop_value = 0
let chopb_value = 0
let low = 0
let high = 0
let middle = 0
let first = 0
let large_step = 0
let trip_small = 0
let trip_large = 0
let edge = 0
let bounds_held = 1
let steps_left = 0
let side = 0
let chop_state = 0
repeat 2
  let center = 0.5 * (1 - 2 * chop_state)
  let chop_value = chop_state * vdd_level
  let chopb_value = (1 - chop_state) * vdd_level
  alter vchop dc = $&chop_value
  alter vchopb dc = $&chopb_value

  * Find the trip after a small previous input over the whole window
  let low = center - window
  let high = center + window
  repeat 14
    let middle = (low + high) / 2
    let first = middle + small_step
    alter vsecond dc = $&middle
    alter vfirst dc = $&first
    tran 20p $&stop_time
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
  let trip_small = (low + high) / 2

  let side = 0
  repeat 2
    let large_step = large_steps[side]

    * Check the narrow window about that trip after a large previous input, else bisect the whole one
    let low = trip_small - narrow
    let high = trip_small + narrow
    let steps_left = 8
    let bounds_held = 1
    let edge = low
    repeat 2
      let first = edge + large_step
      alter vsecond dc = $&edge
      alter vfirst dc = $&first
      tran 20p $&stop_time
      let dec_end = -1
      meas tran dec_end find v(dec) at=$&read_time
      if dec_end < -0.5
        echo "ERROR: no decision read"
        quit 1
      end
      if edge < trip_small & dec_end > 0.5 * vdd_level
        let bounds_held = 0
      end
      if edge > trip_small & dec_end < 0.5 * vdd_level
        let bounds_held = 0
      end
      let edge = high
    end
    if bounds_held = 0
      echo "trip after the large input lies over $&narrow V from the other, bisecting the whole window"
      let low = center - window
      let high = center + window
      let steps_left = 14
    end

    * Find the trip after a large previous input
    while steps_left > 0
      let steps_left = steps_left - 1
      let middle = (low + high) / 2
      let first = middle + large_step
      alter vsecond dc = $&middle
      alter vfirst dc = $&first
      tran 20p $&stop_time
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
    let trip_large = (low + high) / 2
    let shifts[2 * chop_state + side] = abs(trip_large - trip_small)
    echo "chop $&chop_state: trip $&trip_small V after a small input, $&trip_large V after $&large_step V"
    let side = side + 1
  end
  let chop_state = chop_state + 1
end

* Take the largest trip shift
let memory_mv = vecmax(shifts) * 1000
print memory_mv
.endc
.end
