zin: negative resistance of {{ subckt }} at {{ corner.name }}
{% for line in models %}
{{ line }}
{% endfor %}
.option num_threads=1
.include {{ resonator }}
.include {{ netlist }}

* supplies and enable
VDD1 VDD1 0 {{ "%.10g" % vdd1 }}
VDD VDD 0 {{ "%.10g" % vdd }}
VEN EN 0 {{ "%.10g" % vdd }}
{% if bias %}

* cascode gate drive
{% if bias.resistance > 0 %}
VBN VBN_SOURCE 0 {{ "%.10g" % bias.vbn }}
RBN VBN_SOURCE VBN {{ "%.10g" % bias.resistance }}
VBP VBP_SOURCE 0 {{ "%.10g" % bias.vbp }}
RBP VBP_SOURCE VBP {{ "%.10g" % bias.resistance }}
{% if bias.decap > 0 %}
CBN VBN 0 {{ "%.10g" % bias.decap }}
CBP VBP VDD1 {{ "%.10g" % bias.decap }}
{% endif %}
{% else %}
VBN VBN 0 {{ "%.10g" % bias.vbn }}
VBP VBP 0 {{ "%.10g" % bias.vbp }}
{% endif %}
{% endif %}

XDUT {{ nets | join(" ") }} {{ subckt }}

* resonator without its motional branch, driven across the port
CRES XI XO {c0}
IAC XO XI dc 0 ac 1

.control
op
let idd1 = -i(vdd1) * 1e3
let vxi = v(xi)
let vxo = v(xo)
echo "idd1_ma = $&idd1"
echo "v_xi = $&vxi"
echo "v_xo = $&vxo"

ac lin 1 $&fs $&fs
let zin = v(xi) - v(xo)
let rezin = real(zin)
let imzin = imag(zin)
let margin = -rezin / $&rm
echo "rezin_ohm = $&rezin"
echo "imzin_ohm = $&imzin"
echo "gain_margin = $&margin"
.endc
.end
