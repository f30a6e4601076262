Rule tables
===========

A rule table holds every number and layer name of one kit that a generator
reads. It lives in ``domlay/rules/KIT.tcl``, and ``domlay::use KIT`` loads it.
A generator never names a kit, so a new kit needs a new table and no change
elsewhere.

Format
------

Each line is ``key NAME VALUE ?RULE?``. Lengths are in nm. ``RULE`` is the
name of the kit's design rule that the value comes from, and a refusal quotes
it. The file is read in a safe Tcl interpreter that knows only ``key``, so a
table can't run commands.

.. list-table::
   :header-rows: 1

   * - Group
     - Keys
   * - grid
     - ``grid.nm`` (manufacturing grid), ``grid.magic_units`` (Magic internal
       units for each grid step)
   * - layers
     - ``layer.poly``, ``layer.polycontact``, ``layer.li``, ``layer.m1``,
       ``layer.via1``, ``layer.m2``
   * - check
     - ``check.*_gds``: the GDS layers that the guard ring check reads
       (``doc/guard.rst``), one layer each except ``check.resistor_gds``
       and ``check.mim_gds``, which list every layer of their kind
   * - devices
     - ``mos.n.*`` and ``mos.p.*``: model, diffusion, contact, tap, tap
       contact and well layers, least W and L, poly contact spacing to
       diffusion, and ``mos.prefix`` and ``mos.size_suffix`` for the
       schematic
   * - rules
     - ``poly.*``, ``gate.*``, ``contact.*``, ``li.*``, ``m1.*``,
       ``via1.*``, ``m2.*``, ``well.*``, ``tap.*``. For metal1 and metal2,
       ``wide_width`` and ``wide_space`` give the width from which a line
       keeps the wide-metal spacing, ``wider_width`` and ``wider_space`` a
       second such rule, ``max_width`` the widest line without slots, and
       ``min_area`` the least area of a piece in nm2. ``m1.halo_length`` and
       ``m1.halo_space`` space the metal1 attached to a wide line. A key of
       a rule that the kit does not have is empty
   * - stacks
     - ``stack.diff``, ``stack.tap``, ``stack.poly``, ``stack.polymetal``:
       the layers from a contact up to its top layer, each with its
       enclosure of the contact across and along a strap.
       ``stack.tap_row_space``: the space between two parallel contact rows
       of a tap, the larger spacing of the contact and its metal1 contact
   * - resistor arrays
     - ``res.entries`` (the resistors that the resistor array can draw),
       ``res.default``, ``res.prefix`` and ``res.size_suffix``, and
       ``res.ENTRY.*`` for each resistor, which the resistor array page
       lists, and ``res.track``, the width of the arrays' metal2 tracks
   * - defaults
     - ``default.bus`` and ``default.guard``: the bus and guard ring widths
       that the finger row, mirror and pair take when a cell gives none, and
       ``default.guard`` also the width of a guard ring drawn alone

The SKY130 values come from the drc section of the sky130A Magic technology
file, whose messages name the rules of the SkyWater SKY130 periphery design
rules.

The SG13G2 values come from the IHP SG13G2 Layout Rules (Rev. 0.4), section
3.1 for the grid and chapter 5 for the layers, and from the drc section of
the kit's Magic technology file for the drawn sizes of Magic's contacts and
vias. The kit's KLayout deck is the one that signoff runs.

Kits
----

.. list-table::
   :header-rows: 1

   * - Item
     - SKY130
     - SG13G2
   * - Models (``mos.n.model``, ``mos.p.model``)
     - sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8
     - sg13_lv_nmos, sg13_lv_pmos
   * - Size suffix in the schematic
     - none (um)
     - ``u``, because the subcircuits take w and l in metres
   * - Least W and L (um)
     - 0.42, 0.15
     - 0.30, 0.13
   * - Layer of ``layer.li``
     - locali
     - metal1
   * - Wide-metal width and spacing of metal1 (um)
     - 3.005, 0.28 (met1.3b)
     - 0.305, 0.22 (M1.e), and 10.005, 0.60 (M1.f)
   * - Wide-metal width and spacing of metal2 (um)
     - 3.005, 0.28 (met2.3b)
     - 0.395, 0.24 (Mn.e), and 10.005, 0.60 (Mn.f)
   * - Widest metal1 and metal2 line without slots (um)
     - none
     - 30 (Slt.c)
   * - Metal1 attached to a wide line, length and spacing (um)
     - 0.28, 0.28 (met1.3a)
     - none
   * - Least metal1 and metal2 area (um2)
     - 0.083 (met1.6), 0.0676 (met2.6)
     - 0.09 (M1.d), 0.144 (Mn.d)
   * - Least guard ring width (um), also the default
     - 0.29
     - 0.30
   * - Default bus width (um)
     - 0.5
     - 0.3, the widest below the wide-metal width of M1.e
   * - Coil winding, underpass and via
     - metal5, metal4, via4
     - TopMetal2, TopMetal1, TopVia2
   * - Large underpass width of the coil (``coil.underpass_large_width``, um)
     - 3.005 (met4.5a)
     - none
   * - Coil width that needs slits (``coil.slit_width``, um)
     - none
     - 30 (Slt.c.TM1 and Slt.c.TM2)
   * - MIM capacitor of the capacitor arrays (``mim.name``, ``mim.model``)
     - cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_1, on metal3 with its top on
       metal4
     - cap_cmim, on Metal5 with its top on TopMetal1

SG13G2 has no local interconnect, and its contacts land on Metal1. Its table
gives metal1 as ``layer.li`` and stacks that hold only metal1, so the
generators strap a contact and join a poly contact to its column on metal1.
Every column of a row is contacted over the whole finger width, so the least
W that the SG13G2 table gives is a contact with its Activ enclosure on both
sides (Cnt.a and Cnt.c), above the 0.15 um that Act.a and the models allow.
TopMetal1 has no wide-metal rule, so its wide spacing in the coil keys is
the ordinary one. The coil page describes how the generator uses the large
underpass width and the slit width.

Magic reads coordinates in the units in force, and the SG13G2 start-up file
sets them to microns. ``domlay::paint::cell`` sets internal units before it
paints.

Coordinates
-----------

``domlay::steps KEY`` returns a rule in grid steps, and ``domlay::snap UM``
turns a parameter in um into grid steps once. Every shape is then computed in
whole grid steps, and a table value that is not a multiple of the grid is an
error.

Errors
------

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - A key that a generator asks for is missing
     - ``domlay: rule table of kit 'sky130' has no key 'NAME'``
   * - A kit has no table
     - ``domlay: kit 'nokit' has no rule table (tables exist for: sg13g2, sky130)``
   * - The table does not read as Tcl, runs another command, or gives a key
       twice
     - ``domlay: rule table of kit 'sky130' is garbled: ...``
   * - A value is off the grid or not a whole number of nm
     - ``domlay: key 'NAME' of kit 'sky130' (... nm) is off the 5 nm grid``
