Deserializer block bench, function and capture window

* supplies, one for each start state
vdd vdd 0 {vdd}
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}

* ck500 from a CMOS driver
vck500 ck500_source 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 0.950n 2n)
rck500 ck500_source ck500 300

* converter outputs, q changing 0.4 ns after each rising edge, then the capture window probes
* A rising probe goes high 0.9 ns plus a multiple of 20 ps after the ck500 edge and low at 1.9 ns.
* A falling probe goes high at 0.3 ns and low 0.9 ns plus a multiple of 20 ps after the edge. Each bank sees 24 offsets of each.
vq0 q0_source 0 pwl(
+ 0 0 13.375n 0 13.425n {vdd} 15.375n {vdd} 15.425n 0 25.875n 0 25.925n {vdd} 26.875n {vdd} 26.925n 0
+ 27.875n 0 27.925n {vdd} 28.875n {vdd} 28.925n 0 29.895n 0 29.945n {vdd} 30.875n {vdd} 30.925n 0
+ 31.895n 0 31.945n {vdd} 32.875n {vdd} 32.925n 0 33.915n 0 33.965n {vdd} 34.875n {vdd} 34.925n 0
+ 35.915n 0 35.965n {vdd} 36.875n {vdd} 36.925n 0 37.275n 0 37.325n {vdd} 37.875n {vdd} 37.925n 0
+ 39.275n 0 39.325n {vdd} 39.875n {vdd} 39.925n 0 41.275n 0 41.325n {vdd} 41.895n {vdd} 41.945n 0
+ 43.275n 0 43.325n {vdd} 43.895n {vdd} 43.945n 0 45.275n 0 45.325n {vdd} 45.915n {vdd} 45.965n 0
+ 47.275n 0 47.325n {vdd} 47.915n {vdd} 47.965n 0)
rq0 q0_source q0 300
vq1 q1_source 0 pwl(
+ 0 0 1.375n 0 1.425n {vdd} 5.375n {vdd} 5.425n 0 7.375n 0 7.425n {vdd} 9.375n {vdd} 9.425n 0
+ 11.375n 0 11.425n {vdd} 13.375n {vdd} 13.425n 0 17.375n 0 17.425n {vdd} 25.375n {vdd} 25.425n 0
+ 25.935n 0 25.985n {vdd} 26.875n {vdd} 26.925n 0 27.935n 0 27.985n {vdd} 28.875n {vdd} 28.925n 0
+ 29.955n 0 30.005n {vdd} 30.875n {vdd} 30.925n 0 31.955n 0 32.005n {vdd} 32.875n {vdd} 32.925n 0
+ 33.975n 0 34.025n {vdd} 34.875n {vdd} 34.925n 0 35.975n 0 36.025n {vdd} 36.875n {vdd} 36.925n 0
+ 37.275n 0 37.325n {vdd} 37.935n {vdd} 37.985n 0 39.275n 0 39.325n {vdd} 39.935n {vdd} 39.985n 0
+ 41.275n 0 41.325n {vdd} 41.955n {vdd} 42.005n 0 43.275n 0 43.325n {vdd} 43.955n {vdd} 44.005n 0
+ 45.275n 0 45.325n {vdd} 45.975n {vdd} 46.025n 0 47.275n 0 47.325n {vdd} 47.975n {vdd} 48.025n 0)
rq1 q1_source q1 300
vq2 q2_source 0 pwl(
+ 0 0 3.375n 0 3.425n {vdd} 5.375n {vdd} 5.425n 0 9.375n 0 9.425n {vdd} 11.375n {vdd} 11.425n 0
+ 13.375n 0 13.425n {vdd} 19.375n {vdd} 19.425n 0 21.375n 0 21.425n {vdd} 25.375n {vdd} 25.425n 0
+ 25.995n 0 26.045n {vdd} 26.875n {vdd} 26.925n 0 27.995n 0 28.045n {vdd} 28.875n {vdd} 28.925n 0
+ 30.015n 0 30.065n {vdd} 30.875n {vdd} 30.925n 0 32.015n 0 32.065n {vdd} 32.875n {vdd} 32.925n 0
+ 34.035n 0 34.085n {vdd} 34.875n {vdd} 34.925n 0 36.035n 0 36.085n {vdd} 36.875n {vdd} 36.925n 0
+ 37.275n 0 37.325n {vdd} 37.995n {vdd} 38.045n 0 39.275n 0 39.325n {vdd} 39.995n {vdd} 40.045n 0
+ 41.275n 0 41.325n {vdd} 42.015n {vdd} 42.065n 0 43.275n 0 43.325n {vdd} 44.015n {vdd} 44.065n 0
+ 45.275n 0 45.325n {vdd} 46.035n {vdd} 46.085n 0 47.275n 0 47.325n {vdd} 48.035n {vdd} 48.085n 0)
rq2 q2_source q2 300
vq3 q3_source 0 pwl(
+ 0 0 7.375n 0 7.425n {vdd} 11.375n {vdd} 11.425n 0 19.375n 0 19.425n {vdd} 21.375n {vdd} 21.425n 0
+ 23.375n 0 23.425n {vdd} 25.375n {vdd} 25.425n 0 26.055n 0 26.105n {vdd} 26.875n {vdd} 26.925n 0
+ 28.055n 0 28.105n {vdd} 28.875n {vdd} 28.925n 0 30.075n 0 30.125n {vdd} 30.875n {vdd} 30.925n 0
+ 32.075n 0 32.125n {vdd} 32.875n {vdd} 32.925n 0 34.095n 0 34.145n {vdd} 34.875n {vdd} 34.925n 0
+ 36.095n 0 36.145n {vdd} 36.875n {vdd} 36.925n 0 37.275n 0 37.325n {vdd} 38.055n {vdd} 38.105n 0
+ 39.275n 0 39.325n {vdd} 40.055n {vdd} 40.105n 0 41.275n 0 41.325n {vdd} 42.075n {vdd} 42.125n 0
+ 43.275n 0 43.325n {vdd} 44.075n {vdd} 44.125n 0 45.275n 0 45.325n {vdd} 46.095n {vdd} 46.145n 0
+ 47.275n 0 47.325n {vdd} 48.095n {vdd} 48.145n 0)
rq3 q3_source q3 300
vq4 q4_source 0 pwl(
+ 0 0 7.375n 0 7.425n {vdd} 9.375n {vdd} 9.425n 0 13.375n 0 13.425n {vdd} 15.375n {vdd} 15.425n 0
+ 19.375n 0 19.425n {vdd} 23.375n {vdd} 23.425n 0 26.115n 0 26.165n {vdd} 26.875n {vdd} 26.925n 0
+ 28.115n 0 28.165n {vdd} 28.875n {vdd} 28.925n 0 30.135n 0 30.185n {vdd} 30.875n {vdd} 30.925n 0
+ 32.135n 0 32.185n {vdd} 32.875n {vdd} 32.925n 0 34.155n 0 34.205n {vdd} 34.875n {vdd} 34.925n 0
+ 36.155n 0 36.205n {vdd} 36.875n {vdd} 36.925n 0 37.275n 0 37.325n {vdd} 38.115n {vdd} 38.165n 0
+ 39.275n 0 39.325n {vdd} 40.115n {vdd} 40.165n 0 41.275n 0 41.325n {vdd} 42.135n {vdd} 42.185n 0
+ 43.275n 0 43.325n {vdd} 44.135n {vdd} 44.185n 0 45.275n 0 45.325n {vdd} 46.155n {vdd} 46.205n 0
+ 47.275n 0 47.325n {vdd} 48.155n {vdd} 48.205n 0)
rq4 q4_source q4 300
vq5 q5_source 0 pwl(
+ 0 0 3.375n 0 3.425n {vdd} 9.375n {vdd} 9.425n 0 13.375n 0 13.425n {vdd} 17.375n {vdd} 17.425n 0
+ 21.375n 0 21.425n {vdd} 23.375n {vdd} 23.425n 0 26.175n 0 26.225n {vdd} 26.875n {vdd} 26.925n 0
+ 28.175n 0 28.225n {vdd} 28.875n {vdd} 28.925n 0 30.195n 0 30.245n {vdd} 30.875n {vdd} 30.925n 0
+ 32.195n 0 32.245n {vdd} 32.875n {vdd} 32.925n 0 34.215n 0 34.265n {vdd} 34.875n {vdd} 34.925n 0
+ 36.215n 0 36.265n {vdd} 36.875n {vdd} 36.925n 0 37.275n 0 37.325n {vdd} 38.175n {vdd} 38.225n 0
+ 39.275n 0 39.325n {vdd} 40.175n {vdd} 40.225n 0 41.275n 0 41.325n {vdd} 42.195n {vdd} 42.245n 0
+ 43.275n 0 43.325n {vdd} 44.195n {vdd} 44.245n 0 45.275n 0 45.325n {vdd} 46.215n {vdd} 46.265n 0
+ 47.275n 0 47.325n {vdd} 48.215n {vdd} 48.265n 0)
rq5 q5_source q5 300
vq6 q6_source 0 pwl(
+ 0 0 7.375n 0 7.425n {vdd} 9.375n {vdd} 9.425n 0 11.375n 0 11.425n {vdd} 15.375n {vdd} 15.425n 0
+ 19.375n 0 19.425n {vdd} 25.375n {vdd} 25.425n 0 26.235n 0 26.285n {vdd} 26.875n {vdd} 26.925n 0
+ 28.235n 0 28.285n {vdd} 28.875n {vdd} 28.925n 0 30.255n 0 30.305n {vdd} 30.875n {vdd} 30.925n 0
+ 32.255n 0 32.305n {vdd} 32.875n {vdd} 32.925n 0 34.275n 0 34.325n {vdd} 34.875n {vdd} 34.925n 0
+ 36.275n 0 36.325n {vdd} 36.875n {vdd} 36.925n 0 37.275n 0 37.325n {vdd} 38.235n {vdd} 38.285n 0
+ 39.275n 0 39.325n {vdd} 40.235n {vdd} 40.285n 0 41.275n 0 41.325n {vdd} 42.255n {vdd} 42.305n 0
+ 43.275n 0 43.325n {vdd} 44.255n {vdd} 44.305n 0 45.275n 0 45.325n {vdd} 46.275n {vdd} 46.325n 0
+ 47.275n 0 47.325n {vdd} 48.275n {vdd} 48.325n 0)
rq6 q6_source q6 300
vq7 q7_source 0 pwl(
+ 0 0 1.375n 0 1.425n {vdd} 5.375n {vdd} 5.425n 0 7.375n 0 7.425n {vdd} 11.375n {vdd} 11.425n 0
+ 13.375n 0 13.425n {vdd} 15.375n {vdd} 15.425n 0 17.375n 0 17.425n {vdd} 21.375n {vdd} 21.425n 0
+ 23.375n 0 23.425n {vdd} 25.375n {vdd} 25.425n 0 26.295n 0 26.345n {vdd} 26.875n {vdd} 26.925n 0
+ 28.295n 0 28.345n {vdd} 28.875n {vdd} 28.925n 0 30.315n 0 30.365n {vdd} 30.875n {vdd} 30.925n 0
+ 32.315n 0 32.365n {vdd} 32.875n {vdd} 32.925n 0 34.335n 0 34.385n {vdd} 34.875n {vdd} 34.925n 0
+ 36.335n 0 36.385n {vdd} 36.875n {vdd} 36.925n 0 37.275n 0 37.325n {vdd} 38.295n {vdd} 38.345n 0
+ 39.275n 0 39.325n {vdd} 40.295n {vdd} 40.345n 0 41.275n 0 41.325n {vdd} 42.315n {vdd} 42.365n 0
+ 43.275n 0 43.325n {vdd} 44.315n {vdd} 44.365n 0 45.275n 0 45.325n {vdd} 46.335n {vdd} 46.385n 0
+ 47.275n 0 47.325n {vdd} 48.335n {vdd} 48.385n 0)
rq7 q7_source q7 300

* one deserializer for each start state of the divider
xdes_low q0 q1 q2 q3 q4 q5 q6 q7 ck500 d0_low d1_low d2_low d3_low d4_low d5_low d6_low d7_low e0_low e1_low e2_low e3_low e4_low e5_low e6_low e7_low clk250_low vdd_low 0 deserializer
xdes_high q0 q1 q2 q3 q4 q5 q6 q7 ck500 d0_high d1_high d2_high d3_high d4_high d5_high d6_high d7_high e0_high e1_high e2_high e3_high e4_high e5_high e6_high e7_high clk250_high vdd_high 0 deserializer
* The master is opaque and the slave open while ck500 is low, so the start state is set in the master.
.ic v(xdes_low.master_x)=0 v(xdes_low.phase)=0 v(xdes_high.master_x)={vdd} v(xdes_high.phase)={vdd}

* loads, the logic's clock tree and inputs
cload_clk250_low clk250_low 0 50f
cload_d0_low d0_low 0 10f
cload_d1_low d1_low 0 10f
cload_d2_low d2_low 0 10f
cload_d3_low d3_low 0 10f
cload_d4_low d4_low 0 10f
cload_d5_low d5_low 0 10f
cload_d6_low d6_low 0 10f
cload_d7_low d7_low 0 10f
cload_e0_low e0_low 0 10f
cload_e1_low e1_low 0 10f
cload_e2_low e2_low 0 10f
cload_e3_low e3_low 0 10f
cload_e4_low e4_low 0 10f
cload_e5_low e5_low 0 10f
cload_e6_low e6_low 0 10f
cload_e7_low e7_low 0 10f
cload_clk250_high clk250_high 0 50f
cload_d0_high d0_high 0 10f
cload_d1_high d1_high 0 10f
cload_d2_high d2_high 0 10f
cload_d3_high d3_high 0 10f
cload_d4_high d4_high 0 10f
cload_d5_high d5_high 0 10f
cload_d6_high d6_high 0 10f
cload_d7_high d7_high 0 10f
cload_e0_high e0_high 0 10f
cload_e1_high e1_high 0 10f
cload_e2_high e2_high 0 10f
cload_e3_high e3_high 0 10f
cload_e4_high e4_high 0 10f
cload_e5_high e5_high 0 10f
cload_e6_high e6_high 0 10f
cload_e7_high e7_high 0 10f

.control
set noaskquit
tran 20p 55n

* bench constants
let half = mean(v(vdd))/2
let tzero = 1e-9
let tstop = 55n
let ncycles = 27
let nfunc = 12
let nprobe = 6
let probe_first_ns = 0.9
let probe_step_ns = 0.02

* pattern, q0 to q7 for each ck500 cycle
compose expected values 0 1 0 0 0 0 0 1 0 1 1 0 0 1 0 1 0 0 0 0 0 1 0 0 0 1 0 1 1 1 1 1 0 0 1 1 0 0 0 1 0 1 0 0 0 0 1 0 1 0 1 0 1 1 1 1 0 0 1 0 0 1 0 0 0 1 1 0 0 0 0 1 0 1 0 1 1 0 1 1 0 1 1 0 1 1 1 0 0 1 1 1 0 0 1 1

* results
let failures = 0
let setup_slack_ns = 10
let hold_slack_ns = 10
let delay_min_ns = 10
let delay_max_ns = -10

foreach state low high

  * sample every output around each rising edge of clk250
  * Each meas writes to /dev/null so that the log carries only the figures and the failures.
  let captured = vector(ncycles*8)*0 - 1
  let bank = vector(ncycles)*0 - 1
  let previous = vector(16)*0 - 1
  let last_rise = 0
  let m = 1
  while m le floor((tstop - tzero)*1e9/4)
    let trise = -1
    meas tran trise when v(clk250_{$state})=$&half rise=$&m > /dev/null
    if trise le last_rise
      echo "clk250 missing: start $state, rising edge $&m"
      let failures = failures + 1
      break
    end
    let last_rise = trise
    let newest = floor((trise - tzero)*1e9/2 - 1.5)
    let tstart = trise - 3e-9
    let tfall = -1
    if tstart gt 0
      meas tran tfall when v(clk250_{$state})=$&half fall=1 td=$&tstart > /dev/null
    end
    let tearly = trise - 1e-9
    let tlate = trise + 1.5e-9
    let j = 0
    foreach out d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
      meas tran vearly find v({$out}_{$state}) at=$&tearly > /dev/null
      meas tran vmid find v({$out}_{$state}) at=$&trise > /dev/null
      meas tran vlate find v({$out}_{$state}) at=$&tlate > /dev/null
      let bit = vmid gt half

      * The operating point can leave latches at mid-rail, so the outputs are judged only after clk250 has fallen once.
      if newest ge 1
        if (vearly gt half) ne bit
          echo "unstable: start $state, $out before the rising edge at $&trise"
          let failures = failures + 1
        end
        if (vlate gt half) ne bit
          echo "unstable: start $state, $out after the rising edge at $&trise"
          let failures = failures + 1
        end
      end

      * output to input and cycle
      let position = j - 8*floor(j/8)
      let lane = position - 4*floor(position/4)
      let input = 6 - 2*lane + floor(j/8)
      let cycle = newest - 1 + floor(position/4)
      if cycle ge 0
        let captured[cycle*8 + input] = bit
        let bank[cycle] = floor(position/4)
      end

      * clk250 to output delay
      if newest ge 2
        if bit ne previous[j]
          let tcross = -1
          meas tran tcross when v({$out}_{$state})=$&half td=$&tfall cross=1 > /dev/null
          let delay_ns = (tcross - tfall)*1e9
          if tcross lt 0
            let delay_ns = 100
          end
          if delay_ns lt delay_min_ns
            let delay_min_ns = delay_ns
          end
          if delay_ns gt delay_max_ns
            let delay_max_ns = delay_ns
          end
        end
      end
      let previous[j] = bit
      let j = j + 1
    end
    let m = m + 1
  end

  * pattern bits, the first cycle only after start-up
  let n = 1
  while n lt nfunc
    let k = 0
    while k lt 8
      if captured[n*8 + k] ne expected[n*8 + k]
        echo "bit error: start $state, cycle $&n, q$&k"
        let failures = failures + 1
      end
      let k = k + 1
    end
    let n = n + 1
  end

  * capture boundary for each bank and each direction of the data edge
  let b = 0
  while b lt 2
    let rise_captured = -1
    let rise_missed = 10
    let fall_captured = -1
    let fall_missed = 10
    let s = 0
    while s lt nprobe
      let k = 0
      while k lt 8
        let offset = probe_first_ns + (3*k + floor(s/2))*probe_step_ns
        let n = nfunc + s
        if bank[n] eq b
          if captured[n*8 + k] eq 1 & offset gt rise_captured
            let rise_captured = offset
          end
          if captured[n*8 + k] eq 0 & offset lt rise_missed
            let rise_missed = offset
          end
        end
        let n = nfunc + nprobe + s
        if bank[n] eq b
          if captured[n*8 + k] eq 0 & offset gt fall_captured
            let fall_captured = offset
          end
          if captured[n*8 + k] eq 1 & offset lt fall_missed
            let fall_missed = offset
          end
        end
        let k = k + 1
      end
      let s = s + 1
    end

    * each boundary must lie inside the probed span, with one change of result across it
    if rise_captured lt 0 | rise_missed gt 9 | rise_captured gt rise_missed
      echo "rising probes out of range or not monotonic: start $state, bank $&b"
      let failures = failures + 1
    end
    if fall_captured lt 0 | fall_missed gt 9 | fall_captured gt fall_missed
      echo "falling probes out of range or not monotonic: start $state, bank $&b"
      let failures = failures + 1
    end
    echo "capture: start $state, bank $&b, rising edges up to $&rise_captured ns, falling edges up to $&fall_captured ns"
    let setup_ns = rise_captured - 0.4
    if fall_captured lt rise_captured
      let setup_ns = fall_captured - 0.4
    end
    let hold_ns = 2.4 - rise_missed
    if fall_missed gt rise_missed
      let hold_ns = 2.4 - fall_missed
    end
    if setup_ns lt setup_slack_ns
      let setup_slack_ns = setup_ns
    end
    if hold_ns lt hold_slack_ns
      let hold_slack_ns = hold_ns
    end
    let b = b + 1
  end
end

* supply current over the pattern
meas tran supply_low avg i(vdd_low) from=5e-9 to=$&tstop > /dev/null
let supply_current_ua = -supply_low*1e6

if delay_max_ns gt 1
  echo "outputs do not follow the falling edge of clk250"
  let failures = failures + 1
end

echo "setup_slack_ns = $&setup_slack_ns"
echo "hold_slack_ns = $&hold_slack_ns"
echo "clk250_to_output_min_ns = $&delay_min_ns"
echo "clk250_to_output_max_ns = $&delay_max_ns"
echo "supply_current_ua = $&supply_current_ua"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
