* osocvgen output capacitance {{ cell }} {{ output }} with the driver off, inputs {{ state_text }}
{% include "common.sp.j2" %}
vout {{ output }} 0 pwl(0 0 1 0)

.control
set num_threads=1
{% for run in runs %}
* {{ run.label }}: output driven {{ run.dir }} over the full swing
echo "OSOC-AT {{ run.label }} output={{ run.dir }}"
alter @vout[pwl] = [ {{ run.pwl | join(" ") }} ]
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
meas tran charge integ i(vout) from=0 to={{ run.tstop }}
meas tran settled find i(vout) at={{ run.tstop }}
echo "OSOC {{ run.label }} charge=$&charge settled=$&settled"
{% endfor %}
.endc
.end
