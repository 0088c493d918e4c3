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

* Let the truncation error set the step through each regeneration, and cap it at 200 ps so that the
* 1 ns fade of the previous input, which is no breakpoint, gets at least five points
let time_step = 20e-12
let step_cap = 200e-12

* Read the supply from the circuit, so the deck follows the corner's vdd
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let vdd_level = $supply_value

* Previous inputs: a small one just below the trip, and large ones either side of it as in the first
* trials of a search
let previous_steps = vector(3)
let previous_steps[0] = -0.005
let previous_steps[1] = -0.25
let previous_steps[2] = 0.25
let window = 0.06
let halvings = 12
let shifts = vector(4)

* Declare the loop's vectors in the constant plot, where they outlive each transient's plot
let center = 0
let chop_value = 0
let chopb_value = 0
let previous = 0
let low = 0
let high = 0
let middle = 0
let first = 0
let edge = 0
let edge_index = 0
let decided_high = 0
let bounds_held = 1
let steps_left = 0
let low_small = 0
let high_small = 0
let shift = 0
let wider = 0
let low_mv = 0
let high_mv = 0
let shift_mv = 0
let case = 0
let chop_state = 0
repeat 2
  let center = 0.5 * (1 - 2 * chop_state)
  let chop_value = chop_state * vdd_level
  let chopb_value = (1 - chop_state) * vdd_level
  alter vchop dc = $&chop_value
  alter vchopb dc = $&chopb_value

  let case = 0
  repeat 3
    let previous = previous_steps[case]
    let low = center - window
    let high = center + window
    let steps_left = halvings

    * After a large previous input, try the small one's bracket first
    if case > 0
      let bounds_held = 1
      let edge = low_small
      let edge_index = 0
      repeat 2
        let first = edge + previous
        alter vsecond dc = $&edge
        alter vfirst dc = $&first
        tran $&time_step $&stop_time 0 $&step_cap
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
        let decided_high = 0
        if dec_end > 0.5 * vdd_level
          let decided_high = 1
        end
        if decided_high <> edge_index
          let bounds_held = 0
        end
        let edge = high_small
        let edge_index = 1
      end
      if bounds_held = 1
        let low = low_small
        let high = high_small
        let steps_left = 0
      else
        echo "chop $&chop_state: trip after $&previous V lies outside the bracket after the small input, bisecting the whole window"
      end
    end

    * Bisect the trip over the whole window
    while steps_left > 0
      let steps_left = steps_left - 1
      let middle = (low + high) / 2
      let first = middle + previous
      alter vsecond dc = $&middle
      alter vfirst dc = $&first
      tran $&time_step $&stop_time 0 $&step_cap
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
    let low_mv = (low - center) * 1000
    let high_mv = (high - center) * 1000
    echo "chop $&chop_state: trip $&low_mv to $&high_mv mV from $&center V after $&previous V"

    * Take the largest shift that the two brackets allow
    if case = 0
      let low_small = low
      let high_small = high
    else
      let shift = high - low_small
      let wider = high_small - low
      if wider > shift
        let shift = wider
      end
      let shifts[2 * chop_state + case - 1] = shift
      let shift_mv = shift * 1000
      echo "chop $&chop_state: shift at most $&shift_mv mV after $&previous V"
    end
    let case = case + 1
  end
  let chop_state = chop_state + 1
end

* Take the largest trip shift
let memory_mv = vecmax(shifts) * 1000
print memory_mv
.endc
.end
