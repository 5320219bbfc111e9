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

* driver into the pin through a sense source
xdriver {{ driver_ports }} {{ driver }}
vsense driven pin dc 0
xdut {{ dut_ports }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} out_{{ name }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran charge integ i(vsense) from=0 to={{ final }}
meas tran pin_end find v(pin) at={{ final }}
{% for name in outputs %}
meas tran end_{{ name }} find v(out_{{ name }}) at={{ final }}
{% endfor %}
echo "OSOC pincap charge=$&charge pin_end=$&pin_end{% for name in outputs %} end_{{ name }}=$&end_{{ name }}{% endfor %}"
.endc
.end
