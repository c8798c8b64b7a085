* {{ name }}: {{ dev }} differential pair, {{ pattern }}
.subckt {{ name }} {{ ports }}
XA DA GA S B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ fingers }}
XB DB GB S B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ fingers }}
{% if dummies %}
XDUMMY B B B B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ 2 * dummies }}
{% endif %}
.ends {{ name }}
