* osocvgen output admittance {{ cell }} {{ output }}, inputs {{ state_text }}
{% include "common.sp.j2" %}
vout {{ output }} 0 dc 0 ac 1

.control
set num_threads=1
{% for bias in biases %}
* {{ bias.label }}: {{ output }} held at {{ bias.volts }} V
alter vout dc = {{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let admittance = -i(vout)
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "OSOC {{ bias.label }} conductance=$&conductance susceptance=$&susceptance"
destroy all
{% endfor %}
.endc
.end
