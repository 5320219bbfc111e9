* osocvgen three-state stage {{ cell }} {{ pin }} to {{ output }} {{ kind }} when {{ when or "always" }}, seed {{ seed }}
.include "{{ models }}"
.include "{{ netlist }}"
.option seed={{ seed }}
.temp {{ temp }}
.options nomod {{ options }}
{% for pin, volts in supplies.items() %}
vsupply_{{ pin }} {{ pin }} 0 dc {{ volts }}
{% endfor %}
{% for node, volts in sources.items() %}
v{{ node }} {{ node }} 0 dc {{ volts }}
{% endfor %}
vin chain_in 0 pwl({{ pwl | join(" ") }})

* pre-driver, driver and load stages are copies of the cell driven through their data pin
xpre {{ pre | join(" ") }} {{ cell }}
xdriver {{ driver | join(" ") }} {{ cell }}
xstage {{ stage | join(" ") }} {{ cell }}
xload {{ load | join(" ") }} {{ cell }}
xend {{ end | join(" ") }} {{ cell }}
{% if disable %}

* released output pulled towards the other rail
vpull pull_rail 0 dc {{ rail }}
rpull stage_out pull_rail {{ pull_ohms }}
{% else %}

* disabled output held at the other rail until the edge
.ic v(stage_out)={{ rail }}
{% endif %}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% if disable %}
meas tran driven find v(stage_out) at={{ lead }}
let target = driven + {{ departure }}
meas tran {{ edge }}_stage trig v(stage_in) val={{ start_volts }} {{ start_dir }}=1 targ v(stage_out) val=$&target {{ edge }}=1
meas tran {{ edge }}_settle find v(stage_out) at={{ lead }}
{% else %}
meas tran {{ edge }}_stage trig v(stage_in) val={{ start_volts }} {{ start_dir }}=1 targ v(stage_out) val={{ end_volts }} {{ edge }}=1
meas tran {{ edge }}_settle find v(stage_out) at={{ settle_at }}
{% endif %}
echo "OSOC {{ edge }} d1=$&{{ edge }}_stage settle=$&{{ edge }}_settle"
.endc
.end
