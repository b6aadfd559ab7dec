gustharvest level shifter delay into the bridge mode-switch gates
.param vstore=2.5

Vs vs 0 {vstore}
Vd vdd 0 {vdd}
Vhold hold 0 0

* controller output through a gate's output resistance
Vin src 0 PULSE(0 {vdd} 1u 1n 1n 4u 10u)
Rin src in 2k

Xdut in vdd vs 0 out outb hold gh_levelshift

* half of VS, the output threshold
Bhalf half 0 V=v(vs)/2

* bridge gates on MODE2: S_N's and S_G's NMOS, four pull-ups, three pull-downs
Xsnn 0 out 0 0 sg13_hv_nmos w=50u l=0.45u ng=5
Xsg 0 out 0 0 sg13_hv_nmos w=50u l=0.45u ng=5
Xpu1 vs out vs vs sg13_hv_pmos w=0.5u l=4u ng=1
Xpu2 vs out vs vs sg13_hv_pmos w=0.5u l=4u ng=1
Xpu3 vs out vs vs sg13_hv_pmos w=0.5u l=4u ng=1
Xpu4 vs out vs vs sg13_hv_pmos w=0.5u l=4u ng=1
Xpd1 0 out 0 0 sg13_hv_nmos w=1u l=1u ng=1
Xpd2 0 out 0 0 sg13_hv_nmos w=1u l=1u ng=1
Xpd3 0 out 0 0 sg13_hv_nmos w=1u l=1u ng=1
* MODE2_B into MCP
Xcp outb outb vs outb sg13_hv_pmos w=1u l=1u ng=1

.control
save v(in) v(out) v(outb) v(half)
tran 1n 12u

* IN at half VDD to OUT at half VS, both edges
let t_in_r = -1
let t_out_r = -1
let t_in_f = -1
let t_out_f = -1
meas tran t_in_r when v(in)=0.6 rise=1
meas tran t_out_r when v(out)=v(half) rise=1
meas tran t_in_f when v(in)=0.6 fall=1
meas tran t_out_f when v(out)=v(half) fall=1
if t_out_r < 0 or t_out_f < 0
  echo "levelshift: OUT never crossed half of VS"
  quit 1
end
let tpd_rise_ns = (t_out_r - t_in_r) * 1e9
let tpd_fall_ns = (t_out_f - t_in_f) * 1e9
let tpd_ns = max(tpd_rise_ns, tpd_fall_ns)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
