# Capacitance report

`gaintk report caps` reads the extracted netlist of an array and prints each group's
capacitance, the error of each group's ratio to group 0 against the declared ratio, and
the coupling of each top plate to every other net:

```
signoff extract signoff/prims.toml caparray_diff
gaintk report caps build/extracted/caparray_diff.spice --declared build/prims/caparray_diff.toml
```

A group's capacitance is its MIM units from the kit's nominal model plus every parasitic
capacitor between its own top and bottom plate. The report ends with `name = value` lines,
among them `ratio_error_pct` (the worst group) and `top_coupling_ff` (the largest coupling
of a top plate to another group's bottom plate). It exits with 2 when the netlist is
missing, cannot be read or lacks a group's nets, and with 1 when a group holds another
number of units than declared or a MIM device has its plates swapped. `make caps-report`
writes the report of caparray_diff into doc/caparray_caps.md. The bench
designs/prims/benches/caparray_match.sp measures the same two figures in ngspice, and the
rows caparray_diff_ratio_error (at most 0.05 %) and caparray_diff_top_coupling (at most
0.25 fF) in signoff/prims.toml hold them.
