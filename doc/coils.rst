=============
 ELVON coils
=============

The three coils are the kit's symmetric octagonal inductor2, drawn on TopMetal2 with
TopMetal1 crossings. Every figure below comes from the coil model (cells/inductor2.spice)
at 27 C with the coil's cold end grounded, written by ``make coils`` (elvon/coils.py)
from the geometry of cells/coils.spice. The self-resonance is the first frequency where
the reactance falls through zero, and the area is the octagon of the outer turn.

1 Geometry and low-frequency figures
====================================

The table gives each coil's drawn geometry (d is the inner diameter across flats).

.. list-table::
   :header-rows: 1

   * - Coil
     - Place
     - w, s (um)
     - d, outer (um)
     - Turns
     - L (nH)
     - R DC (ohm)
     - Self-resonance (GHz)
     - Area (um2)
   * - Ls
     - VSS to RFIN
     - 8, 2.1
     - 140, 236.8
     - 5
     - 6.940
     - 5.33
     - 10.33
     - 46453
   * - L1
     - VDD to LD1
     - 4, 2.1
     - 110, 215.6
     - 9
     - 17.442
     - 19.05
     - 7.65
     - 38508
   * - L2
     - VDD to LD2
     - 4, 2.1
     - 120, 164.6
     - 4
     - 4.093
     - 7.86
     - 18.94
     - 22445

2 Inductance and Q across frequency
===================================

The effective inductance Im(Z)/omega (nH) and Q = Im(Z)/Re(Z) at 1 2 3.1 4 5 7 10 GHz follow.

.. list-table::
   :header-rows: 1

   * - Coil
     - Figure
     - 1 GHz
     - 2 GHz
     - 3.1 GHz
     - 4 GHz
     - 5 GHz
     - 7 GHz
     - 10 GHz
   * - Ls
     - L (nH)
     - 6.83
     - 6.99
     - 7.36
     - 7.85
     - 8.66
     - 11.97
     - 19.41
   * -
     - Q
     - 6.6
     - 9.9
     - 10.5
     - 9.8
     - 8.4
     - 5.1
     - 0.5
   * - L1
     - L (nH)
     - 17.49
     - 18.36
     - 20.26
     - 22.93
     - 27.95
     - 41.46
     - -21.31
   * -
     - Q
     - 4.8
     - 6.5
     - 6.0
     - 4.9
     - 3.5
     - 0.8
     - -2.6
   * - L2
     - L (nH)
     - 3.97
     - 3.97
     - 4.01
     - 4.08
     - 4.18
     - 4.48
     - 5.33
   * -
     - Q
     - 2.9
     - 5.4
     - 7.5
     - 8.7
     - 9.7
     - 10.4
     - 9.2

3 Shunt branches
================

Each end of a coil sees its oxide capacitance in series with the substrate under it,
a resistance with its capacitance in parallel. The lumped coils of signoff/elvon.toml
carry these values.

.. list-table::
   :header-rows: 1

   * - Coil
     - Oxide each end (fF)
     - Substrate each end (ohm, fF)
     - Across (fF)
   * - Ls
     - 73.6
     - 2056, 25.6
     - 16.5
   * - L1
     - 58.4
     - 2258, 23.3
     - 8.4
   * - L2
     - 33.1
     - 2958, 17.8
     - 6.7
