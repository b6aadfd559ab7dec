gustharvest bridge, unpowered, forward drop of D1 at 10 uA
.param iload=10u

* pins parked high-ohmic, mode 1 levels on the controls
xbr VP VN X YB M R VS GND MODE2 MODE2_B LINKOFF LINKOFF_B gh_bridge
rvp VP GND 100meg
rvn VN GND 100meg
ryb YB GND 100meg
rm M GND 100meg
rr R GND 100meg
rvs VS GND 100meg
rmode2 MODE2 GND 100k
rlinkoff LINKOFF GND 100k
rmode2_b MODE2_B VS 100k
rlinkoff_b LINKOFF_B VS 100k

* load pulled out of X, ramped in from zero charge
iload X GND pwl(0 0 10u {iload})

.option method=gear
.control
* the drop settles within 2 us of the end of the ramp
tran 1u 40u 0 1u uic
let vd = -v(x)
let vd_v = -1
meas tran vd_v find vd at=40u
if vd_v lt 0.1
  echo "bridge: D1 does not conduct, V(X) = $&v(x)[length(time) - 1]"
  quit 1
end
echo "vd_v = $&vd_v"
.endc
.end
