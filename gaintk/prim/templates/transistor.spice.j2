* {{ name }}: {{ dev }}, {{ fingers }} fingers
.subckt {{ name }} {{ ports }}
XM D G S B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ fingers }} mult={{ fingers }}
{% if dummies %}
XDUMMY B B B B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ 2 * dummies }} mult={{ 2 * dummies }}
{% endif %}
.ends {{ name }}
