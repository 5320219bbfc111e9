* osocvgen design path {{ name }} through {{ design }}, input {{ in_dir }}
.include "{{ models }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.options nomod {{ options }}
{% for pin, volts in supplies.items() %}
vsupply_{{ pin }} {{ pin }} 0 dc {{ volts }}
{% endfor %}
{% for node, volts in held.items() %}
vheld_{{ node }} {{ node }} 0 dc {{ volts }}
{% endfor %}
vin {{ source }} 0 pwl({{ pwl | join(" ") }})

{% for line in instances %}
{{ line }}
{% endfor %}

* the constraint's load on every output port bit
{% for label, node in loads %}
cload{{ loop.index }} {{ node }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran delay trig v({{ source }}) val={{ in_volts }} {{ in_dir }}=1 targ v({{ target }}) val={{ out_volts }} {{ out_dir }}=LAST
meas tran start find v({{ target }}) at={{ start_at }}
meas tran settle find v({{ target }}) at={{ final }}
echo "OSOC design delay=$&delay start=$&start settle=$&settle"
.endc
.end
