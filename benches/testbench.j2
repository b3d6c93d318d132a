{% for line in models %}
{{ line }}
{% endfor %}
.option num_threads=1
.include {{ resonator }}
.include {{ netlist }}

* supplies and enable
VDD1 VDD1 0 {{ "%.10g" % conditions.vdd1 }}
VDD VDD 0 {{ "%.10g" % vdd }}
VEN EN 0 {{ "%.10g" % vdd }}
{% if cascode %}

* cascode gate drive, VBP following VDD1
{% if conditions.bias_conductance == inf %}
VBN VBN 0 {{ "%.10g" % conditions.vbn }}
VBP VBP 0 {{ "%.10g" % conditions.vbp }}
{% else %}
VBN VBN_SOURCE 0 {{ "%.10g" % conditions.vbn }}
VBP VBP_SOURCE 0 {{ "%.10g" % conditions.vbp }}
RBN VBN_SOURCE VBN {{ "%.10g" % (1 / conditions.bias_conductance) }}
RBP VBP_SOURCE VBP {{ "%.10g" % (1 / conditions.bias_conductance) }}
{% endif %}
{% if conditions.decap > 0 %}
CBN VBN 0 {{ "%.10g" % conditions.decap }}
CBP VBP VDD1 {{ "%.10g" % conditions.decap }}
{% endif %}
{% endif %}
{% if conditions.wiring_xi_xo or conditions.wiring_xi or conditions.wiring_xo %}

* wiring allowance of the sizing
CWIRE XI XO {{ "%.10g" % conditions.wiring_xi_xo }}
CWXI XI 0 {{ "%.10g" % conditions.wiring_xi }}
CWXO XO 0 {{ "%.10g" % conditions.wiring_xo }}
{% endif %}

XDUT {{ nets | join(" ") }} {{ subckt }}
