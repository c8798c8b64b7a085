* {{ name }}: {{ dev }} array, groups {{ groups | join(",") }} of {{ unit_pf }} pF units
.subckt {{ name }} {{ ports }}
{% for count in groups %}
XC{{ loop.index0 }} TOP{{ loop.index0 }} BOT{{ loop.index0 }} sky130_fd_pr__{{ dev }} w={{ side }} l={{ side }} m={{ count }}
{% endfor %}
XDUMMY SH SH sky130_fd_pr__{{ dev }} w={{ side }} l={{ side }} m={{ dummies }}
.ends {{ name }}
