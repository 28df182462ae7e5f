* vubias device Ivt and Ion deck, {{device}}
{{kit}}
.temp {{temp}}
.option {{options}}

{{copies}}
.control
op
{{measures}}
echo vubias-done
.endc
.end
