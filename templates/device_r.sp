* vubias device R deck, {{device}}
{{kit}}
.temp {{temp}}
.option {{options}}

{{copies}}
.control
tran {{step}} {{stop}} 0 {{max_step}}
echo "vubias_gmin = $gmin"
{{measures}}
echo vubias-done
.endc
.end
