* {{ name }}: {{ dev }} current mirror, {{ ratio }}
.subckt {{ name }} {{ ports }}
XR DR G S B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ unit_fingers * reference }} mult={{ unit_fingers * reference }}
XO DO G S B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ unit_fingers * output }} mult={{ unit_fingers * output }}
{% if dummies %}
XDUMMY B B B B sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }} m={{ 2 * dummies }} mult={{ 2 * dummies }}
{% endif %}
.ends {{ name }}
