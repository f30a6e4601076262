domlay reference manual
=======================

domlay draws analog layout primitives in Magic from one Tcl source on each
kit that has a rule table. Each generator draws one cell and writes its
schematic from the same parameters.

.. toctree::

   rule_tables
   mos
   guard
   mirror
   ccpair
   resarray
   caparray
   coil
   model
   trends
   latchup
   wide_space
   build_times
   design_review
