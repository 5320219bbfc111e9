* osocvgen nominal {{ cell }} {{ pin }} to {{ output }} when {{ when or "always" }}
{% include "common.sp.j2" %}
vin {{ pin }} 0 pwl(0 0 1 0)
cload {{ output }} 0 1f

.control
set num_threads=1
{% for run in runs %}
* {{ run.label }}: input {{ run.in_dir }}, slew {{ run.slew }}, load {{ run.load }}
echo "OSOC-AT {{ run.label }} slew={{ run.slew }} load={{ run.load }} input={{ run.in_dir }}"
alter @vin[pwl] = [ {{ run.pwl | join(" ") }} ]
alter cload = {{ run.load_farad }}
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
meas tran delay trig v({{ pin }}) val={{ run.in_volts }} {{ run.in_dir }}=1 targ v({{ output }}) val={{ run.out_volts }} {{ run.out_dir }}=LAST
meas tran slew trig v({{ output }}) val={{ run.out_from }} {{ run.out_dir }}=LAST targ v({{ output }}) val={{ run.out_to }} {{ run.out_dir }}=LAST
* charge drawn since the start, integrated over the input ramp
let drawn = integ(i(vin))
meas tran area integ drawn from={{ run.lead }} to={{ run.ramp_end }}
meas tran settle find v({{ output }}) at={{ run.final }}
echo "OSOC {{ run.label }} delay=$&delay slew=$&slew area=$&area settle=$&settle"
{% endfor %}
.endc
.end
