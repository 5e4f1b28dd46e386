* {{ name }}
.lib {{ model_file }} {{ section }}
.option reltol={{ reltol }}
{% if direct %}
.temp {{ temp }}
{% endif %}
.param vds={{ vds }}

* one gate sweep serves every device; a pMOS gate follows it inverted
vg g 0 0
egp gp 0 g 0 -1
{% for device in devices %}

* {{ device.model }}: source and bulk on ground
{% if device.kind == "nmos" %}
vd_{{ device.model }} {{ device.model }}_d 0 {vds}
x{{ device.model }} {{ device.model }}_d g 0 0 {{ device.model }} w={{ w }} l={{ l }} ng={{ ng }}
{% else %}
vd_{{ device.model }} {{ device.model }}_d 0 {-vds}
x{{ device.model }} {{ device.model }}_d gp 0 0 {{ device.model }} w={{ w }} l={{ l }} ng={{ ng }}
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
