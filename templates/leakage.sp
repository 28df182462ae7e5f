* vubias leakage deck, {{cell}}
{{kit}}
.temp {{temp}}
.option {{options}}

{{netlist}}
{{copies}}
.control
op
echo "vubias_gmin = $gmin"
{{measures}}
echo vubias-done
.endc
.end
