* osocvgen logic {{ cell }}
{% include "common.sp.j2" %}
{% for pin in inputs %}
vin_{{ pin }} {{ pin }} 0 dc 0
{% endfor %}
{% for pin in outputs %}
vpull_{{ pin }} pull_{{ pin }} 0 dc 0
rpull_{{ pin }} {{ pin }} pull_{{ pin }} {{ pull_ohms }}
{% endfor %}

.control
set num_threads=1
{% for vector in vectors %}
{% for pin, volts in vector.drive.items() %}
alter vin_{{ pin }} dc = {{ volts }}
{% endfor %}
{% for pin in outputs %}
alter vpull_{{ pin }} dc = 0
{% endfor %}
op
{% for pin in outputs %}
let low_{{ pin | lower }} = v({{ pin }})
set low_{{ pin | lower }} = "$&low_{{ pin | lower }}"
{% endfor %}
{% for pin in outputs %}
alter vpull_{{ pin }} dc = {{ vdd }}
{% endfor %}
op
{% for pin in outputs %}
let high_{{ pin | lower }} = v({{ pin }})
set high_{{ pin | lower }} = "$&high_{{ pin | lower }}"
{% endfor %}
echo "OSOC v{{ vector.index }}{% for pin in outputs %} {{ pin }}_low=$low_{{ pin | lower }} {{ pin }}_high=$high_{{ pin | lower }}{% endfor %}"
{% endfor %}
.endc
.end
