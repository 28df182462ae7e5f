* vubias leakage deck, {{cell}}
{{kit}}
.temp {{temp}}
.option {{options}}

{{netlist}}
{{copies}}
.control
op
{{measures}}
echo vubias-done
.endc
.end
