.control
set num_threads=1
save v(p1) v(p1n) v(p1e) v(p1en) v(p2) v(p2n) v(p2e) v(p2en) v(rst) v(rstn) i(vsupply)

* WORST OVER THE CLK DUTY
* The port table allows 45% to 55% duty. Each run keeps its figures in its own plot, so the worst
* of each is carried between runs as text.
set worst_nonoverlap = 1
set worst_early_lead = 1
set worst_window = 1
set worst_skew = 0
set worst_release = 1
foreach duty 0.5 0.45 0.55
  alterparam duty = $duty
  reset
  tran 5n 2.7u

  let low = 0.2 * supply
  let mid = 0.5 * supply
  let high = 0.8 * supply
  let failures = 0
  let nonoverlap = 1
  let early_lead = 1
  let window = 1
  let skew = 0

  * EDGES OF FOUR CYCLES
  * Each CLK edge is approached from 100 ns before it, inside the phase that is about to end.
  * A crossing earlier than its start time td marks a failed measure. An NMOS gate conducts
  * above 20% of vdd and a PMOS gate below 80%.
  let k = 0
  while k < 4
    let edge = 0
    while edge < 2
      let td = 0.4495u + k * 500n + edge * $duty * 500n
      if edge = 0
        set ending = p2
        set ending_early = p2e
        set ending_complement = p2n
        set ending_early_complement = p2en
        set starting = p1
        set starting_early = p1e
        set starting_complement = p1n
        set starting_early_complement = p1en
      else
        set ending = p1
        set ending_early = p1e
        set ending_complement = p1n
        set ending_early_complement = p1en
        set starting = p2
        set starting_early = p2e
        set starting_complement = p2n
        set starting_early_complement = p2en
      end

      * crossings of the lines that end
      let t = -1
      meas tran t when v($ending)=$&low fall=1 td=$&td > /dev/null
      let late_off = t
      let t = -1
      meas tran t when v($ending_early)=$&low fall=1 td=$&td > /dev/null
      let early_off = t
      let t = -1
      meas tran t when v($ending_complement)=$&high rise=1 td=$&td > /dev/null
      let late_complement_off = t
      let t = -1
      meas tran t when v($ending_early_complement)=$&high rise=1 td=$&td > /dev/null
      let early_complement_off = t
      let t = -1
      meas tran t when v($ending)=$&mid fall=1 td=$&td > /dev/null
      let late_mid = t
      let t = -1
      meas tran t when v($ending_early)=$&mid fall=1 td=$&td > /dev/null
      let early_mid = t
      let t = -1
      meas tran t when v($ending_complement)=$&mid rise=1 td=$&td > /dev/null
      let late_complement = t
      let t = -1
      meas tran t when v($ending_early_complement)=$&mid rise=1 td=$&td > /dev/null
      let early_complement = t
      if (late_off < td) | (early_off < td) | (late_complement_off < td) | (early_complement_off < td)
        let failures = failures + 1
      end
      if (late_mid < td) | (early_mid < td) | (late_complement < td) | (early_complement < td)
        let failures = failures + 1
      end
      let early_lead = min(early_lead, late_mid - early_mid)
      let skew = max(skew, max(abs(late_complement - late_mid), abs(early_complement - early_mid)))

      * crossings of the lines that start
      let t = -1
      meas tran t when v($starting)=$&low rise=1 td=$&td > /dev/null
      let late_on = t
      let t = -1
      meas tran t when v($starting_early)=$&low rise=1 td=$&td > /dev/null
      let early_on = t
      let t = -1
      meas tran t when v($starting_complement)=$&high fall=1 td=$&td > /dev/null
      let late_complement_on = t
      let t = -1
      meas tran t when v($starting_early_complement)=$&high fall=1 td=$&td > /dev/null
      let early_complement_on = t
      let t = -1
      meas tran t when v($starting)=$&mid rise=1 td=$&td > /dev/null
      let late_mid = t
      let t = -1
      meas tran t when v($starting_early)=$&mid rise=1 td=$&td > /dev/null
      let early_mid = t
      let t = -1
      meas tran t when v($starting_complement)=$&mid fall=1 td=$&td > /dev/null
      let late_complement = t
      let t = -1
      meas tran t when v($starting_early_complement)=$&mid fall=1 td=$&td > /dev/null
      let early_complement = t
      let t = -1
      meas tran t when v($starting)=$&high rise=1 td=$&td > /dev/null
      let window_open = t
      let t = -1
      meas tran t when v($starting)=$&high fall=1 td=$&td > /dev/null
      let window_close = t
      let t = -1
      meas tran t when v($starting_complement)=$&low fall=1 td=$&td > /dev/null
      let complement_window_open = t
      let t = -1
      meas tran t when v($starting_complement)=$&low rise=1 td=$&td > /dev/null
      let complement_window_close = t
      if (late_on < td) | (early_on < td) | (late_complement_on < td) | (early_complement_on < td)
        let failures = failures + 1
      end
      if (late_mid < td) | (early_mid < td) | (late_complement < td) | (early_complement < td)
        let failures = failures + 1
      end
      if (window_open < td) | (window_close < window_open) | (complement_window_open < td) | (complement_window_close < complement_window_open)
        let failures = failures + 1
      end
      let skew = max(skew, max(abs(late_complement - late_mid), abs(early_complement - early_mid)))
      let window = min(window, min(window_close - window_open, complement_window_close - complement_window_open))

      * NON-OVERLAP
      * The first gate of the phase that starts against the last gate of the phase that ends,
      * true and complement, late and early alike.
      let first_on = min(min(late_on, early_on), min(late_complement_on, early_complement_on))
      let last_off = max(max(late_off, early_off), max(late_complement_off, early_complement_off))
      let nonoverlap = min(nonoverlap, first_on - last_off)

      let edge = edge + 1
    end
    let k = k + 1
  end

  * RESET RELEASE
  * rst must be high in reset, and must fall after RST_N rises at 0.5 us and before the supply window.
  let t = -1
  meas tran t find v(rst) at=0.4u > /dev/null
  let reset_held = t
  let t = -1
  meas tran t find v(rstn) at=0.4u > /dev/null
  let reset_held_complement = t
  if (reset_held < high) | (reset_held_complement > low)
    let failures = failures + 1
  end
  let t = -1
  meas tran t when v(rst)=$&mid fall=1 td=0.5u > /dev/null
  let release = t
  let t = -1
  meas tran t when v(rstn)=$&mid rise=1 td=0.5u > /dev/null
  let release_complement = t
  if (release < 0.5u) | (release_complement < 0.5u) | (release > 1.5u)
    let failures = failures + 1
  end
  let t = -1
  meas tran t when v(p1)=$&mid rise=1 td=$&release > /dev/null
  let first_p1 = t
  let t = -1
  meas tran t when v(p2)=$&mid rise=1 td=$&release > /dev/null
  let first_p2 = t
  if (first_p1 < release) | (first_p2 < release)
    let failures = failures + 1
  end
  let first_phase_after_reset = 2
  if first_p1 < first_p2
    let first_phase_after_reset = 1
  end
  let reset_skew_ns = abs(release_complement - release) / 1n

  * SUPPLY
  * Two whole periods between CLK rising edges, after the reset lines have settled.
  * The source current is negative while it delivers, so a failed measure is caught by the positive start value.
  let t = 1
  meas tran t avg i(vsupply) from=1.55u to=2.55u > /dev/null
  if t >= 0
    let failures = failures + 1
  end

  if failures > 0
    echo "error: $&failures phase measurements failed at $duty duty"
    quit 1
  end

  * WORST SO FAR
  let worst = min($worst_nonoverlap, nonoverlap)
  set worst_nonoverlap = "$&worst"
  let worst = min($worst_early_lead, early_lead)
  set worst_early_lead = "$&worst"
  let worst = min($worst_window, window)
  set worst_window = "$&worst"
  let worst = max($worst_skew, skew)
  set worst_skew = "$&worst"
  if first_phase_after_reset <> 1
    set worst_release = "$&first_phase_after_reset"
  end
  if $duty = 0.5
    let supply_draw = -t / 1u
    set supply_text = "$&supply_draw"
    set reset_skew_text = "$&reset_skew_ns"
  end
end

let nonoverlap_ns = $worst_nonoverlap / 1n
let early_lead_ns = $worst_early_lead / 1n
let window_ns = $worst_window / 1n
let complement_skew_ns = $worst_skew / 1n
let first_phase_after_reset = $worst_release
let supply_ua = $supply_text
let reset_skew_ns = $reset_skew_text
print nonoverlap_ns early_lead_ns window_ns complement_skew_ns first_phase_after_reset supply_ua reset_skew_ns
.endc
