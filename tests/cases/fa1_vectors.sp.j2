* {{ cell }} over {{ vectors | length }} input vectors, one per {{ period }} s
{% include "common.sp.j2" %}
{% for pin, wave in waves.items() %}
vin_{{ pin }} {{ pin }} 0 pwl({{ wave | join(" ") }})
{% endfor %}
{% for pin in outputs %}
cload_{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }}
{% for vector in vectors %}
meas tran sum_{{ loop.index0 }} find v(SUM) at={{ vector.sample }}
meas tran cout_{{ loop.index0 }} find v(COUT) at={{ vector.sample }}
echo "OSOC v{{ loop.index0 }} SUM=$&sum_{{ loop.index0 }} COUT=$&cout_{{ loop.index0 }}"
{% endfor %}
* COUT fall after the first fall of {{ delay_pin }}
meas tran cout_fall trig v({{ delay_pin }}) val={{ vdd / 2 }} fall=1 targ v(COUT) val={{ vdd / 2 }} fall=1
echo "OSOC delay cout_fall=$&cout_fall"
.endc
.end
