* osocvgen nominal {{ cell }} {{ pin }} to {{ output }} {{ kind }} when {{ when or "always" }}
{% include "common.sp.j2" %}
vin {{ pin }} 0 pwl(0 0 1 0)
cload {{ output }} 0 1f
{% if disable %}
* released output pulled towards the other rail
vpull pull_rail 0 dc {{ rail }}
rpull {{ output }} pull_rail {{ pull_ohms }}
{% else %}
* disabled output held at the other rail until the edge
.ic v({{ output }})={{ rail }}
{% endif %}

.control
set num_threads=1
{% for run in runs %}
* {{ run.label }}: input {{ run.in_dir }}, slew {{ run.slew }}, load {{ run.load }}
echo "OSOC-AT {{ run.label }} slew={{ run.slew }} load={{ run.load }} input={{ run.in_dir }}"
alter @vin[pwl] = [ {{ run.pwl | join(" ") }} ]
alter cload = {{ run.load_farad }}
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
* charge drawn since the start, integrated over the input ramp
let drawn = integ(i(vin))
meas tran area integ drawn from={{ run.lead }} to={{ run.ramp_end }}
{% if disable %}
meas tran driven find v({{ output }}) at={{ run.lead }}
let target = driven + {{ departure }}
meas tran delay trig v({{ pin }}) val={{ run.in_volts }} {{ run.in_dir }}=1 targ v({{ output }}) val=$&target {{ run.out_dir }}=1
echo "OSOC {{ run.label }} delay=$&delay area=$&area driven=$&driven"
{% else %}
meas tran delay trig v({{ pin }}) val={{ run.in_volts }} {{ run.in_dir }}=1 targ v({{ output }}) val={{ run.out_volts }} {{ run.out_dir }}=LAST
meas tran slew trig v({{ output }}) val={{ run.out_from }} {{ run.out_dir }}=LAST targ v({{ output }}) val={{ run.out_to }} {{ run.out_dir }}=LAST
meas tran settle find v({{ output }}) at={{ run.final }}
echo "OSOC {{ run.label }} delay=$&delay slew=$&slew area=$&area settle=$&settle"
{% endif %}
{% endfor %}
.endc
.end
