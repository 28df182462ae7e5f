* vubias {{deck}}, {{cell}} at input slew {{slew}}
{{kit}}
.temp {{temp}}
.option {{options}}

{{netlist}}
Vpwr vpwr 0 {{vdd}}
Vgnd vgnd 0 0

{{copies}}
.control
tran {{step}} {{stop}} 0 {{max_step}}
echo "vubias_gmin = $gmin"
{{measures}}
echo vubias-done
.endc
.end
