* gustharvest model cards: every value is a .param that tcl/model.tcl sets from circuit facts and block runs
.model harvester gustharvest
+ inductance={inductance} quality={quality} transducer_capacitance={transducer_capacitance}
+ frequency={frequency} pump_capacitance={pump_capacitance}
+ multiplier_drop={multiplier_drop} bridge_drop={bridge_drop}
+ catch_drop_low={catch_drop_low} catch_current_low={catch_current_low}
+ catch_drop_high={catch_drop_high} catch_current_high={catch_current_high}
+ switch_level_low={switch_level_low} switch_resistance_low={switch_resistance_low}
+ switch_level={switch_level} switch_resistance={switch_resistance}
+ switch_level_high={switch_level_high} switch_resistance_high={switch_resistance_high}
+ pulse_width={pulse_width}
+ quiescent_current={quiescent_current} standby_current={standby_current} ready_level={ready_level}
