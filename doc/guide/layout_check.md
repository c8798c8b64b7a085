# Layout check

The layout check reads a drawn cell and looks for its guard ring and dummies:

```
gaintk check layout build/prims/pair.gds
```

On a fault it prints `guard ring missing` or `dummy missing` and exits with status 1.
An input that cannot be read, such as a missing CELL.toml or an unknown ring type, exits
with status 2. The check reads only the GDS and the declaration, never the generator's
records, and it runs KLayout's device extraction on the layout.

The check reads the whole hierarchy of the cell, so a primitive placed as an instance
(rotated, mirrored or several levels deep) is judged as it is drawn. Every NMOS gate must
lie inside a closed p-tap ring and every PMOS gate inside a closed n-tap ring in its
n-well, on a labelled net that is the gate's bulk. A wrapper can hold several rings, and
each gate is judged against the rings that enclose it. The rows of gates are found from
where the source and drain touch each gate, so a rotated row is still one row with two
ends, and each end must hold the declared dummies tied to that row's bulk. A fault in a
vertical row is reported at its x place and its bottom or top end.

A cell that holds both polarities, such as a transmission-gate switch, declares both
ring types, as `guard = "psub,nwell"` or `guard = ["psub", "nwell"]` in CELL.toml, or as
`--guard psub,nwell` on the command line. A declared type needs its closed, labelled ring
even when no gate of its polarity is present.

A ring is named only by a label on its own tap and metal. Every p-tap ring meets the
one substrate net, so the label of another ring in the same layout does not count.

In a capacitor array the check reads the MIM units through the hierarchy and finds the
nets of both plates of each unit. A unit with its plates on two pins is active, and a
unit with both plates on one net is a dummy. Every position within `dummies` rows and
columns of an active unit must hold an active unit or a dummy of the same size, or else
the check prints `dummy missing`. The array declares `guard = "none"`, which requires no
tap ring and fails a layout that holds gates.

```
gaintk check layout --guard none --dummies 1 build/prims/caparray_diff.gds
```

Note the limits of the check. A pair whose own ring is open or gone still counts as
guarded when a larger ring of its type encloses it, because the check does not know
where one primitive ends and the next begins. For the same reason, gates of one polarity
on one line inside the same rings form one row, so two primitives placed end to end in
one ring are counted only at the outer ends. Both are listed in signoff/pending. Gates
off the x and y axes (an instance at 45 degrees) cannot be placed in rows, and the check
exits with status 2.
