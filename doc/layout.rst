Layout
======

The matching-critical core is drawn: the current reference, the threshold reference, the
comparator and the supply sense. Each block is one Magic Tcl script in layout/ that makes every
device with the kit's generators (``sky130::*_draw`` through ``magic::gencell_makecell``), places
it, draws the block's wires and labels its ports on metal in the top cell. The placement procedures
that every script shares are in layout/common.tcl. ``make layout`` writes build/gds/CELL.gds, and
``make plots`` draws the pictures below from those files with KLayout's Python module. The coarse
reset, the timer, the output block and the top assembly are not drawn yet, so their wires are the
estimates in spice/tispor.spice.

Each drawn block has its own configuration (signoff/tispor_vref.toml, tispor_sense.toml,
tispor_comp.toml and tispor_bias.toml) with DRC, LVS, extraction and one or two rows from a short
block bench, and signoff/tispor.toml simulates every row of the macro with these four blocks
extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
     - Block rows
   * - tispor_vref
     - 45 x 42
     - 1,867
     - 117
     - vref
   * - tispor_sense
     - 75 x 33
     - 2,509
     - 197
     - sense_tap_ratio
   * - tispor_comp
     - 108 x 39
     - 4,231
     - 386
     - comp_offset, comp_hysteresis
   * - tispor_bias
     - 104 x 134
     - 13,883
     - 868
     - reference_current

Areas and wiring are the figures of each block's ``signoff run`` in CI at this revision.

Current reference
-----------------

.. image:: plots/tispor_bias.png
   :width: 60%

The ratio pair is a 5 x 5 array of the 4/4 nfet unit. Xpair_c sits in the centre and the eight
parallel units around it, so both sides of the 1:8 ratio share one centroid in x and in y. A ring
of 16 dummy units, shorted to VSS, surrounds the nine active units, and the routing channels inside
the array are forced to one height so the rows keep an even pitch. The two PMOS mirror units are
one eight-finger device whose fingers are wired AABBBBAA (A the diode, B the output), a common
centroid without end dummies. The 20 res_xhigh_po segments and two dummy bars stand in one array
of 22 bars in the same orientation, ordered L S S L five times (L the loop, S the run detector's
copy), so both chains share a centroid. Every resistor node has its off pfet and off nfet bound in
a row above or below the array. The run detector's high-impedance node and its 3 x 3 um MIM
capacitor stay in one channel, clear of switching wires. The nets that leave a channel rise on
tracks along the left edge. VBN's riser lies beside VSS and VBP's beside VDD, and no channel track
of VBN runs next to one of VBP or VDD, because the two lines side by side coupled 35 fF and pulled
VBN down on every supply fall (doc/failures.rst).

Threshold reference
-------------------

.. image:: plots/tispor_vref.png
   :width: 40%

The mirror unit XMP is four 5 um fingers in one diffusion inside its n-tap ring. The two lvt
segments (0.9/20 each) lie side by side below it in the same orientation, and the 27 um (about
1.5 pF) hold capacitor XCR is at the bottom, its top plate taken to VREF on metal4.

Comparator
----------

.. image:: plots/tispor_comp.png
   :width: 80%

The input pair is six 10 um fingers in one n-well tied to the common source (``tail``), in the
order dummy, INP, INN, INN, INP, dummy, every finger with its source on the left. The dummies have
gate, source and drain on ``tail``. The script wires the pair from one list, ``set pair``, which
gives each finger's gate and drain. The tail and hysteresis units are one 20-finger device in one
diffusion, ordered XMT1 XMT2 XMH XMT3 XMT4, so every unit has the same finger pattern. The load
mirror XML1 and XML2 sit side by side under the pair in one ring. The quarter-width copies XSD and
XBSD each have an n-well and ring of their own, tied to their sources. The three quarter units of
the fall feed-forward (XBL1 to XBL3) are one three-finger device beside the boost mirror, and the
kick device XKC sits beside the power-down clamp XMC, both of whose drains are on OUT. Routing runs on metal2
lanes in channels between the rows. The lanes of HYST and hyst_b are kept away from INP and from
the mirror gate (``diode``), because the swing of those two nets coupled into the inputs and
flipped the decision back at the rising trip (doc/failures.rst).

Supply sense
------------

.. image:: plots/tispor_sense.png
   :width: 80%

The three capacitors XC1, XC2 and XC3 stand side by side in one orientation with aligned bottom
edges, and each divider pfet sits at the same place under its own capacitor, in its own n-well
and n-tap ring tied to its source. The three units differ only in XM3's drain wire to VSS. The
tap is chosen in one line of the script (``set nodes``). The hold logic is a 2 x 3 array under
XC1, with the header beside it.

Known extraction effects
------------------------

Magic's extraction puts about 43 fF between the plates of a 22 um MIM capacitor, in parallel with
the kit's capacitor model, which already counts the area and edge capacitance. Every drawn MIM
therefore simulates about 4.5 % high. The three sense capacitors carry the same excess, so the
tap ratio does not move. The n-well of the comparator's input pair, tied to ``tail``, adds about
21 fF from ``tail`` to VSS, which the schematic did not model.
