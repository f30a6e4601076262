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
   * - devices
     - ``mos.n.*`` and ``mos.p.*``: model, diffusion, contact, tap, tap
       contact and well layers, least W and L, poly contact spacing to
       diffusion, and ``mos.prefix`` and ``mos.size_suffix`` for the
       schematic
   * - rules
     - ``poly.*``, ``gate.*``, ``contact.*``, ``li.*``, ``m1.*``,
       ``via1.*``, ``m2.*``, ``well.*``, ``tap.*``. ``m1.wide_width`` and
       ``m1.wide_space`` give the width from which metal1 keeps the
       wide-metal spacing
   * - stacks
     - ``stack.diff``, ``stack.tap``, ``stack.poly``, ``stack.polymetal``:
       the layers from a contact up to its top layer, each with its
       enclosure of the contact across and along a strap.
       ``stack.tap_row_space``: the space between two parallel contact rows
       of a tap, the larger spacing of the contact and its metal1 contact

The SKY130 values come from the drc section of the sky130A Magic technology
file, whose messages name the rules of the SkyWater SKY130 periphery design
rules.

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
     - ``domlay: kit 'nokit' has no rule table (tables exist for: sky130)``
   * - The table does not read as Tcl, runs another command, or gives a key
       twice
     - ``domlay: rule table of kit 'sky130' is garbled: ...``
   * - A value is off the grid or not a whole number of nm
     - ``domlay: key 'NAME' of kit 'sky130' (... nm) is off the 5 nm grid``
