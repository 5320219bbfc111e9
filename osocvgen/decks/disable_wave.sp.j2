* osocvgen disable check {{ cell }} {{ pin }} to {{ output }} {{ table }} at slew {{ slew }} load {{ load }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options nomod {{ options }}
{% for name, volts in supplies.items() %}
vsupply_{{ name }} {{ name }} 0 dc {{ volts }}
{% endfor %}
{% for name, volts in sides.items() %}
vside_{{ name }} {{ name }} 0 dc {{ volts }}
{% endfor %}
vin {{ pin }} 0 pwl({{ pwl | join(" ") }})
xdut {{ ports | join(" ") }} {{ cell }}

* table load, and the pull towards the other rail
cload {{ output }} 0 {{ load_farad }}
vpull pull_rail 0 dc {{ rail }}
rpull {{ output }} pull_rail {{ pull_ohms }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
wrdata {{ wave }} v({{ pin }}) v({{ output }})
let samples = length(time)
echo "OSOC {{ label }} samples=$&samples"
.endc
.end
