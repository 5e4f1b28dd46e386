* {{ name }}
.lib cornerMOSlv.lib mos_tt
.option reltol={{ reltol }}
{% if direct %}
.temp {{ temp }}
{% endif %}
.param vdd={{ vdd }}

* one supply, an ammeter a device; each device is diode-connected so that |VGS| = |VDS| = VDD
vvdd vdd 0 {vdd}
vmn vdd dn 0
vmp vdd sp 0

* nMOS: source and bulk on ground, pMOS: source and bulk on the supply
xmn dn dn 0 0 sg13_lv_nmos w={{ w }} l={{ l }} ng={{ ng }}
xmp 0 0 sp sp sg13_lv_pmos w={{ w }} l={{ l }} ng={{ ng }}
{% if direct %}

.control
{% for line in control %}
{{ line }}
{% endfor %}
.endc
{% endif %}
.end
