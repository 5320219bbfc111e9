* osocvgen pin capacitance {{ cell }} {{ pin }} {{ edge }} when {{ when or "always" }}
.include "{{ models }}"
.include "{{ driver_netlist }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options nomod {{ options }}
{% for name, volts in supplies.items() %}
vsupply_{{ name }} {{ name }} 0 dc {{ volts }}
{% endfor %}
{% for name, volts in sides.items() %}
vside_{{ name }} side_{{ name }} 0 dc {{ volts }}
{% endfor %}
vin drive 0 pwl({{ pwl | join(" ") }})

* driver into the pin
xdriver_pin {{ driver_ports("pin") }} {{ driver }}
xdut {{ dut_ports }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} out_{{ name }} 0 {{ load }}
{% endfor %}

* driver into ideal capacitors
{% for step in ladder %}
xdriver_{{ loop.index }} {{ driver_ports("ideal_" ~ loop.index) }} {{ driver }}
cideal_{{ loop.index }} ideal_{{ loop.index }} 0 {{ step.farad }}
{% endfor %}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran pin trig v(drive) val={{ in_volts }} {{ in_dir }}=1 targ v(pin) val={{ out_volts }} {{ out_dir }}=1
{% for step in ladder %}
meas tran ideal_{{ loop.index }} trig v(drive) val={{ in_volts }} {{ in_dir }}=1 targ v(ideal_{{ loop.index }}) val={{ out_volts }} {{ out_dir }}=1
{% endfor %}
echo "OSOC pincap pin=$&pin{% for step in ladder %} ideal_{{ loop.index }}=$&ideal_{{ loop.index }}{% endfor %}"
.endc
.end
