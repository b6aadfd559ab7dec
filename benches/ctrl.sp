gustharvest controller sequence on its standard-cell transistors
vsupply VDD 0 pwl(0 0 10u 1.2)
vrdy rdysrc 0 pwl(0 0 20u 0 20.001u 1.2 200u 1.2 200.001u 0 300u 0 300.001u 1.2 500u 1.2 500.001u 0)
vzp zpsrc 0 pwl(0 0 40u 0 40.001u 1.2 60u 1.2 60.001u 0 340u 0 340.001u 1.2 360u 1.2 360.001u 0)
vzn znsrc 0 pwl(0 0 90u 0 90.001u 1.2 110u 1.2 110.001u 0 190u 0 190.001u 1.2 210u 1.2 210.001u 0)
vdone donesrc 0 pwl(0 1.2 90.5u 1.2 90.501u 0 110u 0 110.001u 1.2 190.5u 1.2 190.501u 0 230u 0 230.001u 1.2)
rrdy rdysrc RDY 1k
rzp zpsrc ZP 1k
rzn znsrc ZN 1k
rdone donesrc DONE 1k
xctrl RDY ZP ZN DONE START MODE2 LINKOFF VDD 0 ctrl
cstart START 0 10f
cmode MODE2 0 10f
clink LINKOFF 0 10f
.option method=gear
.control
tran 10n 600u 0 100n
meas tran t_linkoff_us when v(linkoff)=0.6 rise=1
meas tran t_mode2_us when v(mode2)=0.6 rise=1
meas tran t_start_us when v(start)=0.6 rise=1
meas tran t_start_clear_us when v(start)=0.6 fall=1
meas tran t_mode2_fall_us when v(mode2)=0.6 fall=1
meas tran t_linkoff_fall_us when v(linkoff)=0.6 fall=1
meas tran t_mode2_idle_fall_us when v(mode2)=0.6 fall=2

* LINKOFF at Rdy, MODE2 at the next ZP edge, START at the ZN edge and cleared by DONE, MODE2 held
* through the pulse running when Rdy falls at 200 us until DONE returns at 230 us; after the second Rdy
* and its ZP edge no zero crossing comes, and MODE2 must drop as soon as Rdy falls at 500 us
* a check whose measure failed is never counted as passed
let passed = 0
if abs(t_linkoff_us - 20e-6) < 0.5e-6
  let passed = passed + 1
end
if abs(t_mode2_us - 40e-6) < 0.5e-6
  let passed = passed + 1
end
if abs(t_start_us - 90e-6) < 0.5e-6
  let passed = passed + 1
end
if abs(t_start_clear_us - 90.5e-6) < 0.5e-6
  let passed = passed + 1
end
if abs(t_mode2_fall_us - 230e-6) < 0.5e-6
  let passed = passed + 1
end
if t_linkoff_fall_us >= t_mode2_fall_us
  let passed = passed + 1
end
if abs(t_mode2_idle_fall_us - 500e-6) < 0.5e-6
  let passed = passed + 1
end
let errors = 7 - passed
echo "sequence_errors = $&errors"
.endc
.end
