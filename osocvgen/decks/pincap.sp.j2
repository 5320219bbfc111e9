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

* driver into the pin through a resistor and a sense source
xdriver {{ driver_ports }} {{ driver }}
rseries driven sensed {{ series }}
vsense sensed pin dc 0
xdut {{ dut_ports }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} out_{{ name }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran charge integ i(vsense) from=0 to={{ final }}
* charge drawn since the start, weighted by the pin's own voltage step
let drawn = integ(i(vsense))
let weighted = drawn * deriv(v(pin))
meas tran area integ weighted from=0 to={{ final }}
meas tran pin_end find v(pin) at={{ final }}
meas tran pin_slew trig v(pin) val={{ pin_from }} {{ edge }}=1 targ v(pin) val={{ pin_to }} {{ edge }}=1
{% for name in outputs %}
meas tran end_{{ name }} find v(out_{{ name }}) at={{ final }}
{% endfor %}
echo "OSOC pincap charge=$&charge area=$&area pin_end=$&pin_end pin_slew=$&pin_slew{% for name in outputs %} end_{{ name }}=$&end_{{ name }}{% endfor %}"
.endc
.end
