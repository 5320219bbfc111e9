* osocvgen chain {{ cell }} {{ pin }} to {{ output }} when {{ when or "always" }}, seed {{ seed }}
.include "{{ models }}"
.include "{{ netlist }}"
.option seed={{ seed }}
.temp {{ temp }}
.options nomod {{ options }}
{% for pin, volts in supplies.items() %}
vsupply_{{ pin }} {{ pin }} 0 dc {{ volts }}
{% endfor %}
{% for pin, volts in sides.items() %}
vside_{{ pin }} side_{{ pin }} 0 dc {{ volts }}
{% endfor %}

* pulse into the pre-driver: {{ launch[0] }} edge first, then {{ launch[1] }}
vin chain_in 0 pwl({{ pwl | join(" ") }})

* pre-driver xpre, driver x0, measured stages x1 to x{{ depths }}, load stage x{{ depths + 1 }}
* xpre and x{{ depths + 2 }} give stages 1 and {{ depths }} the input and the load that the middle stages see
{% for stage in stages %}
{{ stage.name }} {{ stage.ports | join(" ") }} {{ cell }}
{% endfor %}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for edge in edges %}
* stage 1 output {{ edge.name }}: timed from n0 ({{ edge.start_dir }}) to stage n
{% for depth in edge.depths %}
meas tran {{ edge.name }}_depth{{ depth.number }} trig v(n0) val={{ edge.start_volts }} {{ edge.start_dir }}=1 targ v(n{{ depth.number }}) val={{ depth.volts }} {{ depth.dir }}=1
{% endfor %}
meas tran {{ edge.name }}_settle find v(n{{ depths }}) at={{ edge.settle_at }}
echo "OSOC {{ edge.name }}{% for depth in edge.depths %} d{{ depth.number }}=${{ '&' }}{{ edge.name }}_depth{{ depth.number }}{% endfor %} settle=$&{{ edge.name }}_settle"
{% endfor %}
.endc
.end
