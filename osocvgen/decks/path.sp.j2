* osocvgen path {{ name }}, input {{ in_dir }}{{ ", stage loads as ideal capacitors" if ideal else "" }}
.include "{{ models }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.options nomod {{ options }}
{% for pin, volts in supplies.items() %}
vsupply_{{ pin }} {{ pin }} 0 dc {{ volts }}
{% endfor %}
{% for node, volts in sides.items() %}
vside_{{ node }} {{ node }} 0 dc {{ volts }}
{% endfor %}
vin path_in 0 pwl({{ pwl | join(" ") }})

{% for stage in stages %}
x{{ stage.name }} {{ stage.ports | join(" ") }} {{ stage.cell }}
{% if stage.ideal %}
* the next stage's pin as an ideal capacitor, and the next stage driven by a copy of this node
cideal_{{ stage.name }} {{ stage.node }} 0 {{ stage.ideal }}
ecopy_{{ stage.name }} {{ stage.node }}_copy 0 {{ stage.node }} 0 1
{% endif %}
{% endfor %}
cload path_out 0 {{ load }}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran path trig v(path_in) val={{ in_volts }} {{ in_dir }}=1 targ v(path_out) val={{ out_volts }} {{ out_dir }}=LAST
{% for stage in stages %}
meas tran d{{ loop.index }} trig v({{ stage.from_node }}) val={{ stage.in_volts }} {{ stage.in_dir }}=LAST targ v({{ stage.node }}) val={{ stage.out_volts }} {{ stage.out_dir }}=LAST
meas tran s{{ loop.index }} trig v({{ stage.node }}) val={{ stage.slew_from }} {{ stage.out_dir }}=LAST targ v({{ stage.node }}) val={{ stage.slew_to }} {{ stage.out_dir }}=LAST
{% endfor %}
meas tran settle find v(path_out) at={{ final }}
echo "OSOC path delay=$&path{% for stage in stages %} d{{ loop.index }}=$&d{{ loop.index }} s{{ loop.index }}=$&s{{ loop.index }}{% endfor %} settle=$&settle"
.endc
.end
