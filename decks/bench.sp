* {{ title }}
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}

* SUPPLY AND INPUTS
vvdd vdd 0 {{ vdd }}
{% for source in sources -%}
v{{ source }} {{ source }} 0 pwl(0 0 1 0)
{% endfor %}
* CELL AND LOADS
x1 {{ ports | join(" ") }} {{ cell }}
{% for output in outputs -%}
c{{ output }} {{ output }} 0 1e-15
{% endfor %}
* PACING SOURCES
{% for pacer in range(1, pacers + 1) -%}
vpace{{ pacer }} pace{{ pacer }} 0 pulse(0 0 1 1e-12 1e-12 1e-12 4e-12 1)
rpace{{ pacer }} pace{{ pacer }} 0 1e3
{% endfor %}
* THERMOMETER
ith 0 th dc 1e-3
rth th 0 1e3 tc1=0.01

.option method=gear reltol={% if reltol %}{{ reltol }}{% else %}1e-3{% endif %}{% if abstol %} abstol={{ abstol }}{% endif %}{% if chgtol %} chgtol={{ chgtol }}{% endif %}
