slicer pair threshold, trim range, trained code, decision time and energy

* supplies
Vslicers vslicers 0 {vdd}
Vdd vdd 0 {vdd}

* clocks
* both start low, so neither slicer evaluates at the operating point
Vck ck_src 0 pulse({vdd} 0 0.25n 50p 50p 450p 1n)
Rck ck_src ck_drive 50
XMNck ck ck_drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPck ck ck_drive vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1
Vckb ckb_src 0 pulse({vdd} 0 0.75n 50p 50p 450p 1n)
Rckb ckb_src ckb_drive 50
XMNckb ckb ckb_drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPckb ckb ckb_drive vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1
Xcw_ck ck 0 cparasitic c=15f
Xcw_ckb ckb 0 cparasitic c=15f

* inputs
.include ../circuits/pad_esd.spice
Vin_even in_even_src 0 pwl(0 0 1 0)
Rin_even in_even_src in_even 50
Xpad_even in_even vdd 0 pad_esd
Vin_odd in_odd_src 0 pwl(0 0 1 0)
Rin_odd in_odd_src in_odd 50
Xpad_odd in_odd vdd 0 pad_esd

* trim codes from the logic's drivers
Vte0 te0_src 0 pwl(0 0 1 0)
Vte1 te1_src 0 pwl(0 0 1 0)
Vte2 te2_src 0 pwl(0 0 1 0)
Vte3 te3_src 0 pwl(0 0 1 0)
Vte4 te4_src 0 pwl(0 0 1 0)
Vte5 te5_src 0 pwl(0 0 1 0)
Rte0 te0_src te0 1k
Rte1 te1_src te1 1k
Rte2 te2_src te2 1k
Rte3 te3_src te3 1k
Rte4 te4_src te4 1k
Rte5 te5_src te5 1k
Vto0 to0_src 0 pwl(0 0 1 0)
Vto1 to1_src 0 pwl(0 0 1 0)
Vto2 to2_src 0 pwl(0 0 1 0)
Vto3 to3_src 0 pwl(0 0 1 0)
Vto4 to4_src 0 pwl(0 0 1 0)
Vto5 to5_src 0 pwl(0 0 1 0)
Rto0 to0_src to0 1k
Rto1 to1_src to1 1k
Rto2 to2_src to2 1k
Rto3 to3_src to3 1k
Rto4 to4_src to4 1k
Rto5 to5_src to5 1k

* slicers against ground
Xeven in_even 0 ck te0 te1 te2 te3 te4 te5 qe qeb vslicers 0 slicer
Xodd in_odd 0 ckb to0 to1 to2 to3 to4 to5 qo qob vslicers 0 slicer

* retimer load
.include ../circuits/rx_retimer.spice
Xcw_qe qe 0 cparasitic c=3f
Xcw_qeb qeb 0 cparasitic c=3f
Xcw_qo qo 0 cparasitic c=3f
Xcw_qob qob 0 cparasitic c=3f
Xretimer qe qeb qo qob ck ckb re ro vdd 0 rx_retimer

.control
set num_threads=1

let vlevel = @vdd[dc]
let half = vlevel/2
let edge = 50e-12

* run plan, one entry a decision
* Even decision j is taken on the ck edge at j + 0.3 ns and odd decision j on the ckb edge at
* j + 0.8 ns. Inputs and codes move 0.1 ns after their own slicer's clock falls, and q is read
* 0.75 ns after the edge, when the SR latch has settled and the next edge is 0.25 ns away.
let most = 34
let level_even = vector(most)*0
let level_odd = vector(most)*0
let code_even = vector(most)*0
let code_odd = vector(most)*0
let result_even = vector(most)*0
let result_odd = vector(most)*0

* results, index 0 for the even slicer and 1 for the odd one
let direction = vector(2)*0
let walk_length = vector(2)*0
let walk_done = vector(2)*0
let trained = vector(2)*0
let timed_out = vector(2)*0
let latch_plus = vector(2)*0
let latch_minus = vector(2)*0
let settle = vector(2)*0
let edges_missing = 0
let energy_fj = 0

* mismatch sample or corner
* The kit draws a threshold shift for every device of a mismatch sample, this bench's own clock
* driver included, and none at a corner. A sample goes from the search at code 0 straight to the
* trim search, because only the offsets are read over samples.
let sample = abs(@n.xmnck.nsg13_lv_nmos[delvto]) gt 0

* stages: 0 code 0, 1 timing, 2 codes +31 and -31, 3 trim search, 4 trained code, 5 done
let failed = 0
let stage = 0
let step = 0
let steps = 1
let walks = 0
while stage lt 5
  let ran = stage

  * search ranges
  * Each bisection step gives a slicer a kick from the far end of its range, then the trial level,
  * so an unresolved trial keeps the kick's result. The upper search (kicked from below) ends on
  * the smallest level that resolves to 1, the lower search on the largest that resolves to 0.
  if step eq 0
    if ran eq 0
      let steps = 9
      let upper_low = vector(2)*0 - 0.064
      let upper_high = vector(2)*0 + 0.064
      let lower_low = upper_low
      let lower_high = upper_high
      let upper_code = vector(2)*0
      let lower_code = vector(2)*0
    end
    if ran eq 2
      * each range reaches 224 mV both ways, so a reversed trim lands inside it too
      let steps = 22
      let upper_low = upper_zero - 0.224
      let upper_high = upper_zero + 0.224
      let lower_low = lower_zero - 0.224
      let lower_high = lower_zero + 0.224
      let upper_code = vector(2)*0 + 31
      let lower_code = vector(2)*0 - 31
    end
    if ran eq 4
      let steps = 7
      let upper_low = vector(2)*0 - 0.016
      let upper_high = vector(2)*0 + 0.016

      * A slicer that timed out sits at an end code, where its threshold can be far outside
      * +-16 mV. It is searched over the range of that code from the run at +31 and -31 instead,
      * in four more steps to keep the 0.22 mV resolution of that run.
      if vecmax(timed_out) gt 0
        let steps = 11
        let p = 0
        repeat 2
          if timed_out[p]
            if trained[p] gt 0
              let upper_low[p] = upper_zero[p] - 0.224
              let upper_high[p] = upper_zero[p] + 0.224
            else
              let upper_low[p] = lower_zero[p] - 0.224
              let upper_high[p] = lower_zero[p] + 0.224
            end
          end
          let p = p + 1
        end
      end
      let lower_low = upper_low
      let lower_high = upper_high
      let upper_code = trained
      let lower_code = trained
    end
    let upper_kick = upper_low
    let lower_kick = lower_high
    let upper_ones = vector(2)*0
    let upper_zeros = vector(2)*0
    let lower_ones = vector(2)*0
    let lower_zeros = vector(2)*0
  end
  let searching = (ran eq 0) or (ran eq 2) or (ran eq 4)

  * plan
  * A search run holds each slicer's code from the operating point, as the lane holds a trained
  * code, so +31 and -31 take turns. A full-scale code change 0.4 ns before a decision still
  * gives a wrong decision.
  if searching
    let with_upper = 1
    let with_lower = 1
    if ran eq 2
      let with_upper = (step - 2*floor(step/2)) eq 0
      let with_lower = 1 - with_upper
    end
    let decisions = 2*(with_upper + with_lower)
    let at = 2*with_upper
    if with_upper
      let level_even[0] = upper_kick[0]
      let level_even[1] = (upper_low[0] + upper_high[0])/2
      let level_odd[0] = upper_kick[1]
      let level_odd[1] = (upper_low[1] + upper_high[1])/2
      let code_even[0] = upper_code[0]
      let code_even[1] = upper_code[0]
      let code_odd[0] = upper_code[1]
      let code_odd[1] = upper_code[1]
    end
    if with_lower
      let level_even[at] = lower_kick[0]
      let level_even[at + 1] = (lower_low[0] + lower_high[0])/2
      let level_odd[at] = lower_kick[1]
      let level_odd[at + 1] = (lower_low[1] + lower_high[1])/2
      let code_even[at] = lower_code[0]
      let code_even[at + 1] = lower_code[0]
      let code_odd[at] = lower_code[1]
      let code_odd[at + 1] = lower_code[1]
    end
  end
  if ran eq 1
    * 5 mV below and above each threshold in turn, so q toggles at every decision
    let decisions = 5
    let j = 0
    repeat 5
      let sign = 2*(j - 2*floor(j/2)) - 1
      let level_even[j] = threshold[0] + sign*0.005
      let level_odd[j] = threshold[1] + sign*0.005
      let code_even[j] = 0
      let code_odd[j] = 0
      let j = j + 1
    end
  end
  if ran eq 3
    * a settling decision, the first count at code 0, then one count a code towards +-31
    * One decision is a whole count, as the run has no noise and a decision repeats exactly.
    let decisions = 2 + vecmax(walk_length)
    let j = 0
    while j lt decisions
      let reach = j - 1
      if reach lt 0
        let reach = 0
      end
      if reach gt 31
        let reach = 31
      end
      let level_even[j] = 0
      let level_odd[j] = 0
      let code_even[j] = direction[0]*reach
      let code_odd[j] = direction[1]*reach
      let j = j + 1
    end
  end

  * sources
  let k = 0
  foreach source vin_even vte0 vte1 vte2 vte3 vte4 vte5 vin_odd vto0 vto1 vto2 vto3 vto4 vto5
    let side = floor(k/7)
    let pin = k - 7*side
    if side eq 0
      let levels = level_even
      let codes = code_even
    else
      let levels = level_odd
      let codes = code_odd
    end
    if pin eq 0
      let values = levels
    else
      if pin eq 6
        let values = vlevel*(codes gt 0)
      else
        let weight = 2^(pin - 1)
        let values = vlevel*(floor(abs(codes)/weight) - 2*floor(abs(codes)/(2*weight)))
      end
    end
    let now = values[0]
    set points = ( 0 $&now )
    let j = 1
    while j lt decisions
      let before = values[j - 1]
      let now = values[j]
      let start = (j - 0.1 + 0.5*side)*1e-9
      let finish = start + edge
      set points = ( $points $&start $&before $&finish $&now )
      let j = j + 1
    end
    alter $source pwl = [ $points ]
    let k = k + 1
  end

  * run and read
  * A 15 ps step limit gives the thresholds and codes of a 5 ps one and decision times 2 ps
  * shorter. A 50 ps limit saves a third of the time but moved the trained code.
  let stop = (decisions + 0.6)*1e-9
  tran 10p $&stop 0 15p
  let count = length(time)
  let j = 0
  while j lt decisions
    let index_even = floor(mean(time lt (j + 1.05)*1e-9)*count + 0.5)
    let index_odd = floor(mean(time lt (j + 1.55)*1e-9)*count + 0.5)
    let result_even[j] = v(qe)[index_even] gt v(qeb)[index_even]
    let result_odd[j] = v(qo)[index_odd] gt v(qob)[index_odd]
    let j = j + 1
  end

  * timing
  * clock edge, then the latch difference and q or qb, each rising through half the supply
  * Both latch outputs rise together to about 0.58 V at slow before they regenerate, so one output
  * passing half the supply times the common mode. The difference in the expected direction is used.
  * Its window runs 250 ps past the clock's fall, because the cell's own clock inverter holds the
  * latch in evaluation after ck falls, and a late decision is printed rather than lost.
  if ran eq 1
    let p = 0
    foreach slicer xeven xodd
      if p eq 0
        set clock = ck
        set true = qe
        set false = qeb
      else
        set clock = ckb
        set true = qo
        set false = qob
      end
      set latch_r = {$slicer}.outr
      set latch_i = {$slicer}.outi
      let j = 1
      repeat 4
        let plus = j - 2*floor(j/2)
        let crossing = vector(3)*0 - 1
        let from = (j + 0.1 + 0.5*p)*1e-9
        let window = 0.4e-9
        let n = 0
        repeat 3
          if n eq 0
            let signal = v($clock)
          end
          if n eq 1
            let signal = (2*plus - 1)*(v($latch_r) - v($latch_i))
          end
          if n eq 2
            if plus
              let signal = v($true)
            else
              let signal = v($false)
            end
          end
          let below = (time ge from)*(signal lt half)
          let low_time = vecmin(time + (1 - below))
          let above = (time gt low_time)*(signal ge half)
          let hit = vecmin(time + (1 - above))
          if hit lt from + window
            let point = floor(mean(time lt hit)*count + 0.5)
            let crossing[n] = time[point - 1] + (half - signal[point - 1])*(time[point] - time[point - 1])/(signal[point] - signal[point - 1])
          end
          if n eq 0
            let from = crossing[0]
            let window = 0.75e-9
          end
          let n = n + 1
        end
        if vecmin(crossing) lt 0
          let edges_missing = edges_missing + 1
        else
          if crossing[2] - crossing[0] gt settle[p]
            let settle[p] = crossing[2] - crossing[0]
          end
          if plus
            if crossing[1] - crossing[0] gt latch_plus[p]
              let latch_plus[p] = crossing[1] - crossing[0]
            end
          else
            if crossing[1] - crossing[0] gt latch_minus[p]
              let latch_minus[p] = crossing[1] - crossing[0]
            end
          end
        end
        let j = j + 1
      end
      let p = p + 1
    end

    * energy over four whole periods, four decisions of each slicer
    let last = count - 1
    let span = time[1,last] - time[0,last - 1]
    let current = (i(vslicers)[1,last] + i(vslicers)[0,last - 1])/2
    let inside = (time[0,last - 1] ge 1.05e-9)*(time[1,last] le 5.05e-9)
    let energy_fj = -1e15*vlevel*mean(span*current*inside)*last/8
  end
  destroy all

  * bisection
  if searching
    let p = 0
    repeat 2
      if p eq 0
        let results = result_even
      else
        let results = result_odd
      end
      if with_upper
        if results[0] eq 1
          let failed = 1
        end
        let middle = (upper_low[p] + upper_high[p])/2
        if results[1]
          let upper_high[p] = middle
          let upper_ones[p] = upper_ones[p] + 1
        else
          let upper_low[p] = middle
          let upper_zeros[p] = upper_zeros[p] + 1
        end
      end
      if with_lower
        if results[at] eq 0
          let failed = 1
        end
        let middle = (lower_low[p] + lower_high[p])/2
        if results[at + 1]
          let lower_high[p] = middle
          let lower_ones[p] = lower_ones[p] + 1
        else
          let lower_low[p] = middle
          let lower_zeros[p] = lower_zeros[p] + 1
        end
      end
      let p = p + 1
    end
    let step = step + 1
    if step eq steps
      let step = 0
      let stage = stage + 1
      * both ends of every range must have moved
      let moved = vecmin(upper_ones)*vecmin(upper_zeros)*vecmin(lower_ones)*vecmin(lower_zeros)
      if moved eq 0
        let failed = 1
      end
    end
    if failed
      if ran eq 0
        echo "error: the search at code 0 found no threshold within +-64 mV"
      end
      if ran eq 2
        echo "error: no threshold at code +31 or -31 within +-224 mV of code 0"
      end
      if ran eq 4
        if vecmax(timed_out) gt 0
          echo "error: the search at the trained code found no threshold within +-16 mV, or within the range of the end code for a slicer that timed out"
        else
          echo "error: the search at the trained code found no threshold within +-16 mV"
        end
      end
      let stage = 5
    end
  end

  * results
  * thresholds midway between the two ends, excursions between like ends
  if (ran eq 0) and (stage eq 1)
    let upper_zero = upper_high
    let lower_zero = lower_low
    let threshold = (upper_high + lower_low)/2
    let offset_raw_mv = 1000*threshold[0]
    if abs(threshold[1]) gt abs(threshold[0])
      let offset_raw_mv = 1000*threshold[1]
    end
    * Inputs between the two ends follow the previous decision, as the SR latch holds q when the
    * latch does not resolve, or oppose it where the SR latch's state moves the threshold.
    let resolve_mv = 500*vecmax(abs(upper_high - lower_low))
    echo "offset_raw_mv = $&offset_raw_mv"
    echo "resolve_mv = $&resolve_mv"

    * walk length of a sample, at 1.5 mV a code or more, with three codes to spare
    * A walk that falls short is run again to the end code.
    if sample
      let p = 0
      repeat 2
        let direction[p] = 1 - 2*(threshold[p] ge 0)
        let walk_length[p] = floor(abs(threshold[p])/1.5e-3) + 4
        if walk_length[p] gt 31
          let walk_length[p] = 31
        end
        let p = p + 1
      end
      let stage = 3
    end
  end
  if ran eq 1
    if edges_missing eq 0
      let decision_plus_ps = 1e12*vecmax(latch_plus)
      let decision_minus_ps = 1e12*vecmax(latch_minus)
      let decision_ps = decision_plus_ps
      if decision_minus_ps gt decision_plus_ps
        let decision_ps = decision_minus_ps
      end
      let q_settle_ps = 1e12*vecmax(settle)
      echo "decision_plus_ps = $&decision_plus_ps"
      echo "decision_minus_ps = $&decision_minus_ps"
      echo "decision_ps = $&decision_ps"
      echo "q_settle_ps = $&q_settle_ps"
    else
      echo "note: $&edges_missing of 8 decisions at 5 mV from the threshold gave no latch difference or q edge within 750 ps of the clock edge"
    end
    echo "energy_fj = $&energy_fj"
    let stage = 2
  end
  if (ran eq 2) and (stage eq 3)
    let trim_plus = 1000*(upper_high - upper_zero)
    let trim_minus = 1000*(lower_low - lower_zero)
    let trim_plus_mv = vecmin(trim_plus)
    let trim_minus_mv = vecmax(trim_minus)
    let trim_range_mv = trim_plus_mv
    if -trim_minus_mv lt trim_range_mv
      let trim_range_mv = -trim_minus_mv
    end
    echo "trim_plus_mv = $&trim_plus_mv"
    echo "trim_minus_mv = $&trim_minus_mv"
    echo "trim_range_mv = $&trim_range_mv"

    * walk length from the threshold and the mean step, with three codes to spare
    let p = 0
    repeat 2
      if threshold[p] lt 0
        let direction[p] = 1
        let reach = trim_plus[p]
      else
        let direction[p] = -1
        let reach = -trim_minus[p]
      end
      let walk_length[p] = 31
      if reach gt 0
        let walk_length[p] = floor(31000*abs(threshold[p])/reach) + 4
      end
      if walk_length[p] gt 31
        let walk_length[p] = 31
      end
      let p = p + 1
    end
  end
  if ran eq 3
    * trim search of the logic
    * The first count sets the direction, and the code moves one step a count until the count
    * crosses half. The crossing keeps whichever of the last two codes is nearer half, the later on a tie.
    * A walk that reaches +31 or -31 without crossing keeps that code and is flagged as timed out.
    let walks = walks + 1
    let p = 0
    repeat 2
      if p eq 0
        let counts = result_even
      else
        let counts = result_odd
      end
      let timed_out[p] = 0
      let ones = counts[1]
      let up = ones gt 0.5
      if up ne (direction[p] gt 0)
        let direction[p] = -direction[p]
        let walk_length[p] = 31
        let walk_done[p] = 0
      else
        let distance = abs(ones - 0.5)
        let moves = 1
        let done = 0
        while (done eq 0) and (moves lt decisions - 1)
          let value = direction[p]*moves
          let earlier = distance
          let ones = counts[1 + moves]
          let distance = abs(ones - 0.5)
          if (up and (ones le 0.5)) or ((up eq 0) and (ones ge 0.5))
            let done = 1
            let trained[p] = value
            if distance gt earlier
              let trained[p] = value - direction[p]
            end
          else
            if abs(value) eq 31
              let done = 1
              let timed_out[p] = 1
              let trained[p] = value
            end
          end
          let moves = moves + 1
        end
        let walk_done[p] = done
        if done eq 0
          let walk_length[p] = 31
        end
      end
      let p = p + 1
    end
    if walk_done[0] and walk_done[1]
      let code_even_value = trained[0]
      let code_odd_value = trained[1]
      let p = 0
      foreach side even odd
        if timed_out[p]
          if trained[p] gt 0
            echo "note: the trim search of the $side slicer timed out at code +31"
          else
            echo "note: the trim search of the $side slicer timed out at code -31"
          end
        end
        let p = p + 1
      end
      echo "code_even = $&code_even_value"
      echo "code_odd = $&code_odd_value"
      let stage = 4
    else
      if walks eq 3
        echo "error: the trim search did not end in three runs"
        let stage = 5
      end
    end
  end
  if (ran eq 4) and (stage eq 5) and (failed eq 0)
    let offset_trimmed_mv = 500*vecmax(abs(upper_high + lower_low))
    echo "offset_trimmed_mv = $&offset_trimmed_mv"
  end
end

* sampling delay, at a corner only
* A data step of 100 mV either way crosses each slicer's clock edge at code 0. Decisions come on
* four edges of each clock: a kick at the old level, a rising step, a kick at the new level and a
* falling step. Each step's place against its edge is bisected for the flip, and the delay adds the
* offset of the measured crossings (the clock's at half the supply, the input's at 0 V) from the
* places, averaged over the last trial of each kind, because interpolated crossings scatter by a few
* tenths of a ps from trial to trial, and the slicer's kickback moves the input's crossing by about
* 2 ps with the step's place.
if sample eq 0
  let searches = 4
  let early = vector(4)*0 - 0.3e-9
  let late = vector(4)*0 + 0.4e-9
  let seen_count = vector(4)*0
  let early_offset = vector(4)*0
  let late_offset = vector(4)*0
  let offset_low = vector(4)*0 + 1
  let offset_high = vector(4)*0 - 1
  let kicks_wrong = 0
  let trial_tck = vector(4)*0
  let trial_tin = vector(4)*0
  let trial_seen = vector(4)*0
  let trial_kick = vector(4)*0
  foreach source vte0 vte1 vte2 vte3 vte4 vte5 vto0 vto1 vto2 vto3 vto4 vto5
    alter $source pwl = [ 0 0 ]
  end
  repeat 12
    let middle = (early + late)/2
    let s = 0
    foreach source vin_even vin_odd
      let rise_start = 1.3e-9 + 0.5e-9*s + middle[2*s] - edge/2
      let rise_end = rise_start + edge
      let fall_start = 3.3e-9 + 0.5e-9*s + middle[2*s + 1] - edge/2
      let fall_end = fall_start + edge
      alter $source pwl = [ 0 -0.1 $&rise_start -0.1 $&rise_end 0.1 $&fall_start 0.1 $&fall_end -0.1 ]
      let s = s + 1
    end
    * a 5 ps step gave the figures of a 2 ps one within 0.15 ps at tt, in a third of the time
    tran 5p 4.6n
    let n = 0
    while n lt searches
      let s = floor(n/2)
      let falling = n - 2*s
      if s eq 0
        set clock = ck
        set input = in_even
        set true = qe
        set false = qeb
      else
        set clock = ckb
        set input = in_odd
        set true = qo
        set false = qob
      end
      let at_edge = 1.3e-9 + 0.5e-9*s + 2e-9*falling
      let from_clock = at_edge - 0.2e-9
      let from_input = at_edge - 0.4e-9
      let read_kick = at_edge - 0.25e-9
      let read_trial = at_edge + 0.75e-9
      let tck = -1
      let tin = -1
      meas tran tck when v($clock)=$&half rise=1 td=$&from_clock
      if falling
        meas tran tin when v($input)=0 fall=1 td=$&from_input
      else
        meas tran tin when v($input)=0 rise=1 td=$&from_input
      end
      meas tran q_kick find v($true) at=$&read_kick
      meas tran qb_kick find v($false) at=$&read_kick
      meas tran q_trial find v($true) at=$&read_trial
      meas tran qb_trial find v($false) at=$&read_trial
      let sign = 1 - 2*falling
      let trial_tck[n] = tck
      let trial_tin[n] = tin
      let trial_seen[n] = sign*(q_trial - qb_trial) gt 0
      let trial_kick[n] = sign*(q_kick - qb_kick) lt 0
      let n = n + 1
    end
    destroy all

    * a missed crossing or a wrong kick voids the trial
    let n = 0
    while n lt searches
      if (trial_tck[n] lt 0) or (trial_tin[n] lt 0) or (trial_kick[n] eq 0)
        let kicks_wrong = kicks_wrong + 1
      end
      let offset = trial_tin[n] - trial_tck[n] - middle[n]
      let offset_low[n] = min(offset_low[n], offset)
      let offset_high[n] = max(offset_high[n], offset)
      if trial_seen[n]
        let early[n] = middle[n]
        let early_offset[n] = offset
        let seen_count[n] = seen_count[n] + 1
      else
        let late[n] = middle[n]
        let late_offset[n] = offset
      end
      let n = n + 1
    end
  end

  * both kinds of decision in every search, and offsets within 20 ps, where a wrong edge is hundreds
  if (kicks_wrong gt 0) or (vecmin(seen_count) lt 1) or (vecmax(seen_count) gt 11) or (vecmax(offset_high - offset_low) gt 20e-12)
    echo "error: the sampling-delay search missed a crossing or a kick, found no flip within its range, or timed a crossing on a wrong edge"
  else
    let sampling = 1e12*((early + late)/2 + (early_offset + late_offset)/2)
    let sampling_delay_ps = (sampling[0] + sampling[1])/2
    let sampling_delay_odd_ps = (sampling[2] + sampling[3])/2
    let sampling_rise_ps = sampling[0]
    let sampling_fall_ps = sampling[1]
    echo "sampling_delay_ps = $&sampling_delay_ps"
    echo "sampling_delay_odd_ps = $&sampling_delay_odd_ps"
    echo "sampling_rise_ps = $&sampling_rise_ps"
    echo "sampling_fall_ps = $&sampling_fall_ps"
  end
end
.endc

.end
