gustharvest SSHI switch on resistance with its own bootstrap drive
.param vstore=2.5

Vs vs 0 {vstore}
Vd vdd 0 {vdd}

* pulse generator output through a gate's output resistance
Vp src 0 PULSE(0 {vdd} 20u 2n 2n 20u 100u)
Rp src pulse 2k

* inductor side forced with 1 mA, transducer pin held at ground
Ilx 0 lx DC 0 PULSE(0 1m 25u 100n 100n 20u 100u)
Vvn vn 0 0

* VDD is good, so the LDO holds HOLD low
Rhold hold 0 100k

Xdut lx vn pulse vdd vs 0 hold gh_sshi

.control
save v(lx) v(vn) v(pulse) i(vvn)

* operating point: dynamic gmin stepping, source stepping, else 10 us of transient
* The figure depends on which operating point the switch starts from, so the search keeps ngspice's order and
* leaves out only true gmin stepping, which never found one here and took a third of the run.
set dyngmin
optran 1 1 1 100n 10u 0

* steps up to 200 ns on the flat parts; the truncation error shortens them at the edges
* The run ends at the reading, just before PULSE falls and the switch opens on its 1 mA.
tran 10n 40u 0 200n

meas tran v_lx find v(lx) at=40u
meas tran i_vn find i(vvn) at=40u
if abs(i_vn) < 0.5m
  echo "sshi: the switch carried no current"
  quit 1
end
let ron_ohm = v_lx / abs(i_vn)
echo "ron_ohm = $&ron_ohm"
.endc
.end
