* osocvgen single stage {{ cell }} {{ pin }} to {{ output }} when {{ when or "always" }}, seed {{ seed }}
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
vin chain_in 0 pwl({{ pwl | join(" ") }})

* pre-driver, driver, measured stage and load stage, which drives one more copy, as in the chain
xpre {{ pre | join(" ") }} {{ cell }}
xdriver {{ driver | join(" ") }} {{ cell }}
xstage {{ stage | join(" ") }} {{ cell }}
xload {{ load | join(" ") }} {{ cell }}
xend {{ end | join(" ") }} {{ cell }}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for edge in edges %}
meas tran {{ edge.name }}_stage trig v(stage_in) val={{ edge.start_volts }} {{ edge.start_dir }}=1 targ v(stage_out) val={{ edge.end_volts }} {{ edge.end_dir }}=1
meas tran {{ edge.name }}_settle find v(stage_out) at={{ edge.settle_at }}
echo "OSOC {{ edge.name }} d1=$&{{ edge.name }}_stage settle=$&{{ edge.name }}_settle"
{% endfor %}
.endc
.end
