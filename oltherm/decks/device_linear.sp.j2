* {{ name }}
.lib cornerMOSlv.lib mos_tt
.option reltol={{ reltol }}
{% if direct %}
.temp {{ temp }}
{% endif %}
.param vds={{ vds }}

* one gate sweep serves both devices; the pMOS gate follows it inverted
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 {vds}
vdp dp 0 {-vds}

* sources and bulks on ground
xmn dn g 0 0 sg13_lv_nmos w={{ w }} l={{ l }} ng={{ ng }}
xmp dp gp 0 0 sg13_lv_pmos w={{ w }} l={{ l }} ng={{ ng }}
{% if direct %}

.control
{% for line in control %}
{{ line }}
{% endfor %}
.endc
{% endif %}
.end
