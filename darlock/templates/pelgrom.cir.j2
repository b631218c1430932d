* {{ pairs }} pairs of {{ device }} W={{ w }}u L={{ l }}u, kit mismatch, seed {{ seed }}
.option seed={{ seed }}
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27

* every device on the common gate, its own drain source at {{ vds }} V
Vg g 0 0
{% for index in range(2 * pairs) -%}
Vd{{ index }} d{{ index }} 0 {{ vds }}
XM{{ index }} d{{ index }} g 0 0 {{ device }} w={{ w }}u l={{ l }}u ng=1 m=1
{% endfor %}
.save {% for index in range(2 * pairs) %}i(vd{{ index }}) {% endfor %}

.dc Vg 0 {{ stop }} {{ step }}
.end
