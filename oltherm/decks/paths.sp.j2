* oltherm paths {{ corner }}
.lib cornerMOSlv.lib mos_tt
{% for path in includes %}
.include {{ path }}
{% endfor %}
.option method=gear
.temp {{ temp }}
.param vdd={{ vdd }}

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* ports: the clock and the data as ramps, the held inputs at their level
{% for name, points in sources.items() %}
v{{ name }} {{ nodes[name] }} 0 pwl({% for time, level in points %}{{ time }} {{ level }}{{ ' ' if not loop.last }}{% endfor %})
{% endfor %}

* cells of the mapped netlist
{% for instance in instances %}
x{{ instance.name }} {{ instance.nodes | join(' ') }} {{ instance.cell }}
{% endfor %}

* wires of the SPEF
{% for name, a, b, value in resistors %}
r{{ name }} {{ a }} {{ b }} {{ value }}
{% endfor %}
{% for name, node, value in capacitors %}
c{{ name }} {{ node }} 0 {{ value }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
{% for line in meas %}
{{ line }}
{% endfor %}
.endc
.end
