# Bridge: S_P open while VP was below GND in mode 2

## What failed

With S_P drawn as a plain PMOS whose gate goes to GND in mode 2, CA was not shorted while VP sat at the low diode drop. In the tt mode-2 check, with V_OC raised to 3 V so that the full bridge conducts, VP fell 0.23 V below X and CA carried peaks of 100 uA. We estimated, without simulating it, that under SSHI at V_OC = 2 V the low diode passes about 60 nC a half cycle. The gap would then grow to about 0.6 V, pushing VP near -1 V and losing Q^2/2CA every cycle.

## Cause

With the gate at 0 V and both terminals near -0.4 V, the PMOS has no gate drive. An NMOS beside it is not allowed, because its n+ on VP would clamp VP into the substrate in mode 1.

## Fix

The S_P gate now rides on VP through a 3 pF cap_cmim (CGP). In mode 2 a p+ diode (MCP) clamps the gate a diode above MODE2_B, which is then 0 V, so the gate sits about VS below VP through the whole cycle and V_GS stays near -VS. In mode 1 the pull-up holds the gate at X and MODE2_B is at VS, so the clamp stays off. The gate still dips up to 0.33 V below X (fast) while X falls, which leaves S_P in weak inversion, but the tt start-up time was 0.262 s both before and after the change. Only p+ touches the gate node, which goes below GND. After the fix the same check gave at most 13 mV (tt), 9 mV (fast) and 35 mV (slow) across S_P in mode 2, and 0.3 mV in steady state, with CA currents below 0.3 uA. The gate sat 2.6 V below X at VS = 2.6 V (fast). At VS = 3.0 V it will see about -3.1 V, which was estimated and not simulated.
