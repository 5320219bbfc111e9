{# supplies, side inputs and the cell instance #}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options nomod {{ options }}
{% for pin, volts in supplies.items() %}
vsupply_{{ pin }} {{ pin }} 0 dc {{ volts }}
{% endfor %}
{% for pin, volts in sides.items() %}
vside_{{ pin }} {{ pin }} 0 dc {{ volts }}
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
