arasha_phases state counter at transistor level

.option num_threads=1

* supplies
Vddd vddd 0 {vdd}
Vssd vssd 0 0

* 320 MHz clock, first rising edge at 1 ns
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p 1.4625n 3.125n)
Rclk clk_source clk 50

* reset released at 2 ns, enable raised between the edges at 13.5 ns and 16.625 ns
Vrst rst_source 0 PWL(0 0 2n 0 2.5n {vdd})
Rrst rst_source rst_n 1k
Ven en_source 0 PWL(0 0 14.8n 0 15.3n {vdd})
Ren en_source en 1k

Xdut clk rst_n en ph1 ph2 ph3 ph4 vddd vssd arasha_phases

* switch driver inputs
Cph1 ph1 0 30f
Cph2 ph2 0 30f
Cph3 ph3 0 30f
Cph4 ph4 0 30f

.csparam supply = {vdd}

.control
set num_threads=1
save v(vddd) v(ph1) v(ph2) v(ph3) v(ph4) v(xdut.state_0) v(xdut.state_1) v(xdut.state_2) v(xdut.state_3)
tran 50p 92n

* uniform grid, so a checkpoint is an index
linearize
let grid = time[1] - time[0]

let period = 3.125n
let first_enabled = 16.625n
let half = supply / 2

* the run must start from the reset state (state 15) at full supply
let start_ok = abs(v(vddd)[0] - supply) lt 0.01 * supply
let start_low = (v(ph1)[0] lt 0.1 * supply) and (v(ph2)[0] lt 0.1 * supply)
let start_low = start_low and (v(ph3)[0] lt 0.1 * supply) and (v(ph4)[0] lt 0.1 * supply)
let start_parked = (v(xdut.state_0)[0] gt 0.9 * supply) and (v(xdut.state_1)[0] gt 0.9 * supply)
let start_parked = start_parked and (v(xdut.state_2)[0] gt 0.9 * supply) and (v(xdut.state_3)[0] gt 0.9 * supply)

let errors = 0
let overlaps = 0
let checks = 0
let seen1 = 0
let seen2 = 0
let seen3 = 0
let seen4 = 0

* four idle states before enable (k < 0), then three periods
let k = -4
while k lt 24
  let index = floor((first_enabled + (k + 0.5) * period) / grid + 0.5)
  let step = k - 8 * floor(k / 8)
  let channel = (k - 16 * floor(k / 16)) ge 8
  let enabled = k ge 0

  let want1 = enabled and (step le 2)
  let want2 = enabled and (step ge 4) and (step le 6)
  let want3 = enabled and (channel eq 0) and (step ne 7)
  let want4 = enabled and (channel eq 1) and (step ne 7)

  let high1 = v(ph1)[index] gt half
  let high2 = v(ph2)[index] gt half
  let high3 = v(ph3)[index] gt half
  let high4 = v(ph4)[index] gt half

  let wrong = (high1 ne want1) or (high2 ne want2) or (high3 ne want3) or (high4 ne want4)
  let errors = errors + wrong
  let overlaps = overlaps + (high1 and high2)
  let seen1 = seen1 + high1
  let seen2 = seen2 + high2
  let seen3 = seen3 + high3
  let seen4 = seen4 + high4
  let checks = checks + 1
  let k = k + 1
end

* a phase seen at one level only is stuck, and counts on its own
let errors = errors + (seen1 eq 0) + (seen1 eq checks) + (seen2 eq 0) + (seen2 eq checks)
let errors = errors + (seen3 eq 0) + (seen3 eq checks) + (seen4 eq 0) + (seen4 eq checks)

if start_ok and start_low and start_parked
  echo "phase_errors = $&errors"
  echo "ph_overlap = $&overlaps"
else
  echo "phases: the run did not start from the reset state at full supply"
end
.endc

.end
