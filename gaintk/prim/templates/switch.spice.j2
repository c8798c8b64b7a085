* {{ name }}: {{ kind }} switch
.subckt {{ name }} {{ ports }}
{% if kind == "tgate" %}
XN A G Z BN sky130_fd_pr__{{ ndev }} w={{ wn }} l={{ ln }} m={{ fingers }} mult={{ fingers }}
XP A GB Z BP sky130_fd_pr__{{ pdev }} w={{ wp }} l={{ lp }} m={{ fingers }} mult={{ fingers }}
{% if dummies %}
XDUMMYN BN BN BN BN sky130_fd_pr__{{ ndev }} w={{ wn }} l={{ ln }} m={{ 2 * dummies }} mult={{ 2 * dummies }}
XDUMMYP BP BP BP BP sky130_fd_pr__{{ pdev }} w={{ wp }} l={{ lp }} m={{ 2 * dummies }} mult={{ 2 * dummies }}
{% endif %}
{% elif kind == "nmos" %}
XN A G Z B sky130_fd_pr__{{ ndev }} w={{ wn }} l={{ ln }} m={{ fingers }} mult={{ fingers }}
{% if dummies %}
XDUMMY B B B B sky130_fd_pr__{{ ndev }} w={{ wn }} l={{ ln }} m={{ 2 * dummies }} mult={{ 2 * dummies }}
{% endif %}
{% else %}
XP A G Z B sky130_fd_pr__{{ pdev }} w={{ wp }} l={{ lp }} m={{ fingers }} mult={{ fingers }}
{% if dummies %}
XDUMMY B B B B sky130_fd_pr__{{ pdev }} w={{ wp }} l={{ lp }} m={{ 2 * dummies }} mult={{ 2 * dummies }}
{% endif %}
{% endif %}
.ends {{ name }}
