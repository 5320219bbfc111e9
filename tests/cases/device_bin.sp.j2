* trimmed model check {{ device }} {{ bins }} W={{ width }} L={{ length }}{% if seed is not none %}, seed {{ seed }}{% endif %}

{{ models }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.temp {{ temp }}
.options nomod {{ options }}
vd d 0 dc {{ source }}
vg g gr dc {{ source }}
vramp gr 0 pwl(0 0 1 0)
vs s 0 dc {{ source }}
vb b 0 dc {{ source }}
xm d g s b {{ device }} w={{ width }} l={{ length }}

.control
set num_threads=1
{% for point in points %}
* {{ point.label }}: vgs {{ point.vgs }}, vds {{ point.vds }}
alter vg dc = {{ point.gate }}
alter vd dc = {{ point.drain }}
op
let drain = i(vd)
echo "OSOC {{ point.label }} id=$&drain"
{% endfor %}
* gate charge over a full gate ramp, drain at the far rail
alter vg dc = {{ source }}
alter vd dc = {{ far }}
alter @vramp[pwl] = [ {{ ramp | join(" ") }} ]
tran 1p 1n
meas tran charge integ i(vg) from=0 to=1n
echo "OSOC gate qg=$&charge"
.endc
.end
