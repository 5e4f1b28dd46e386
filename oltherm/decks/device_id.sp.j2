* {{ name }}
.lib {{ model_file }} {{ section }}
.option reltol={{ reltol }}
{% if direct %}
.temp {{ temp }}
{% endif %}
.param vdd={{ vdd }}

* one supply and an ammeter a device; each device is diode-connected so that |VGS| = |VDS| = VDD
vvdd vdd 0 {vdd}
{% for device in devices %}

* {{ device.model }}: source and bulk on {{ "ground" if device.kind == "nmos" else "the supply" }}
vm_{{ device.model }} vdd {{ device.model }}_t 0
{% if device.kind == "nmos" %}
x{{ device.model }} {{ device.model }}_t {{ device.model }}_t 0 0 {{ device.model }} w={{ w }} l={{ l }} ng={{ ng }}
{% else %}
x{{ device.model }} 0 0 {{ device.model }}_t {{ device.model }}_t {{ device.model }} w={{ w }} l={{ l }} ng={{ ng }}
{% endif %}
{% endfor %}
{% if direct %}

.control
{% for line in control %}
{{ line }}
{% endfor %}
.endc
{% endif %}
.end
