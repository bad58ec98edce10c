* ----------------------------------------------------------------------------
* clkout.spice   band search and duty points in one session
* ----------------------------------------------------------------------------
* The driver sets step, stop and settle (s), preset (V) and guess, the band
* where the first target's walk starts.  Its .csparam lines give the targets
* target_k (Hz, k = 0 to 2), and points with the control voltages vctrl_j
* (V, j = 0 to points - 1) of the duty points.  Every run writes osc,
* clk_out and the buffer supply current, search band b to search_b.txt and
* duty point (k, j) to duty_k_j.txt.

.csparam step={step} stop={stop} settle={settle}
.csparam vdd={vdd} preset={preset} guess={guess}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vbuf   vbuf   0 {vdd}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vctrl  0 {preset}

* band bits as full-swing levels, set by alter
Vb3    b3     0 0
Vb2    b2     0 0
Vb1    b1     0 0
Vb0    b0     0 0

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xbias  vdd 0 pd ibias_cp ibias_vco bias
xvco   vdd 0 vctrl ibias_vco pd b3 b2 b1 b0 osc vco

* pump bias sink into a diode, as in the pump
XMcp   ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xdiv2   vdd  0 osc pd div2_out div2
Cdiv    div2_out 0 5e-15
xclkbuf vbuf 0 osc ref bypass pd clk_out clkbuf
Cload   clk_out  0 1e-13

* The ring sits at its metastable point after the operating point, so one
* ring node is held low there and released at t = 0 of every run.
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* KLU gave the same duties as the default solver to four digits.
.option method=trap klu
.save v(osc) v(clk_out) i(vbuf)
.control
set num_threads=1
let half    = vdd / 2
let found   = vector(16) * 0
let picked  = vector(3) * 0 - 1
let entry   = 0
let band    = guess
let runs    = 0

* Band search at the preset
* Each target walks from the guess, or from the band below the last pick,
* until two neighbouring bands straddle it, and takes the nearer on a log
* scale.  found holds 0 for a band not yet run.  The run count bounds the
* walk, because a failed measure leaves its band at 0 and would repeat it.
while entry lt 3
  let target = target_$&entry
  let need   = -1
  if found[band] eq 0
    let need = band
  else
    if found[band] ge target
      if band eq 0
        let picked[entry] = 0
      else
        if found[band - 1] eq 0
          let need = band - 1
        else
          if found[band - 1] lt target
            if found[band] * found[band - 1] lt target * target
              let picked[entry] = band
            else
              let picked[entry] = band - 1
            end
          else
            let band = band - 1
          end
        end
      end
    else
      if band eq 15
        let picked[entry] = 15
      else
        if found[band + 1] eq 0
          let need = band + 1
        else
          if found[band + 1] ge target
            if found[band] * found[band + 1] lt target * target
              let picked[entry] = band + 1
            else
              let picked[entry] = band
            end
          else
            let band = band + 1
          end
        end
      end
    end
  end

  if need ge 0
    if runs ge 16
      echo "Error: the band search ran 16 bands without a result"
      break
    end
    let bit3 = vdd * (floor(need / 8) - 2 * floor(need / 16))
    let bit2 = vdd * (floor(need / 4) - 2 * floor(need / 8))
    let bit1 = vdd * (floor(need / 2) - 2 * floor(need / 4))
    let bit0 = vdd * (need - 2 * floor(need / 2))
    alter Vb3 dc = $&bit3
    alter Vb2 dc = $&bit2
    alter Vb1 dc = $&bit1
    alter Vb0 dc = $&bit0
    tran $&step $&stop 0 $&step
    meas tran edge_first  when v(osc)=$&half rise=1    from=$&settle
    meas tran edge_second when v(osc)=$&half rise=2    from=$&settle
    meas tran edge_last   when v(osc)=$&half rise=last from=$&settle
    let cycles = floor((edge_last - edge_first) / (edge_second - edge_first) + 0.5)
    let found[need] = cycles / (edge_last - edge_first)
    wrdata search_{$&need}.txt v(osc) v(clk_out) i(vbuf)
    destroy all
    let runs = runs + 1
  end

  if picked[entry] ge 0
    let band = picked[entry]
    echo "picked target $&entry band $&band"
    let band  = (band - 1) * (band gt 0)
    let entry = entry + 1
  end
end

* Duty points
* Every picked band runs loaded at each control voltage, written to
* duty_k_j.txt for target k and voltage j.
let entry = 0
while entry lt 3
  let band = picked[entry]
  let bit3 = vdd * (floor(band / 8) - 2 * floor(band / 16))
  let bit2 = vdd * (floor(band / 4) - 2 * floor(band / 8))
  let bit1 = vdd * (floor(band / 2) - 2 * floor(band / 4))
  let bit0 = vdd * (band - 2 * floor(band / 2))
  alter Vb3 dc = $&bit3
  alter Vb2 dc = $&bit2
  alter Vb1 dc = $&bit1
  alter Vb0 dc = $&bit0
  let point = 0
  while point lt points
    let level = vctrl_$&point
    alter Vctrl dc = $&level
    tran $&step $&stop 0 $&step
    wrdata duty_{$&entry}_{$&point}.txt v(osc) v(clk_out) i(vbuf)
    destroy all
    let point = point + 1
  end
  let entry = entry + 1
end
.endc
