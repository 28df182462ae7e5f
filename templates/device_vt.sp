* vubias device Ivt and Ion deck, {{device}}
{{kit}}
.temp {{temp}}
.option {{options}}

{{copies}}
.control
op
echo "vubias_gmin = $gmin"
{{measures}}
echo vubias-done
.endc
.end
