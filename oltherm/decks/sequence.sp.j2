* {{ bench.name }}
.lib cornerMOSlv.lib mos_tt
.include {{ netlist }}
.option {{ options }}

.param vdd={{ params.vdd }} tramp={{ params.tramp }} tfix={{ params.tfix }} cl={{ params.cl }}
.param {% for name, value in params.items() if name.startswith('e') %}{{ name }}={{ value }} {% endfor %}
{% for name, value in params.items() if name in ('tcon', 'trel') %}
.param {{ name }}={{ value }}
{% endfor %}

{% if direct %}
.temp {{ temp }}
{% endif %}

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* inputs, edge k starts at ek
{% for pin, points in sources.items() %}
vin_{{ pin | lower }} {{ pin }} 0 pwl(0 {{ points[0][1] }}
{% for time, level in points[1:] %}
+ {{ '{' }}{{ time }}{{ '}' }} {{ level }}
{% endfor %}
+ )
{% endfor %}

* cell and load
xdut {{ ports | join(' ') }} {{ bench.cell }}
{% if bench.output %}
cload {{ bench.output }} 0 {cl}
{% endif %}
{% for pin in open_outputs %}
* {{ pin }} is left open
{% endfor %}
{% if direct %}

.control
tran {{ step }} {{ stop }}
{% for line in meas %}
{{ line }}
{% endfor %}
.endc
{% endif %}
.end
