# Rule values are in nm and come from the drc section of the sky130A Magic
# technology file (open_pdks), whose messages carry the rule names of the
# SkyWater SKY130 design rules (periphery rules). Magic layer names come from
# the types section of the same file.

# grid
key grid.nm 5
key grid.magic_units 1

# layers
key layer.poly poly
key layer.polycontact polycont
key layer.li locali
key layer.m1 metal1
key layer.via1 m2contact
key layer.m2 metal2

# GDS layers that the guard ring check reads, from the cifoutput section of
# the sky130A Magic technology file. Magic writes the poly.res marker over
# the body of every poly resistor, xhrpoly, uhrpoly and the generic one, and
# the kit's KLayout LVS deck finds each of them as poly under that marker.
# The wiring is the local interconnect over the contacts, and the MIM
# layers are capm and capm2.
key check.diff_gds 65/20
key check.tap_gds 65/44
key check.poly_gds 66/20
key check.nwell_gds 64/20
key check.psd_gds 94/20
key check.contact_gds 66/44
key check.wiring_gds 67/20
key check.resistor_gds {66/13}
key check.mim_gds {89/44 97/44}

# devices
key mos.n.model sky130_fd_pr__nfet_01v8
key mos.p.model sky130_fd_pr__pfet_01v8
key mos.prefix X
key mos.size_suffix ""
key mos.n.diff ndiff
key mos.p.diff pdiff
key mos.n.contact ndiffc
key mos.p.contact pdiffc
key mos.n.tap psubdiff
key mos.p.tap nsubdiff
key mos.n.tapcontact psubdiffcont
key mos.p.tapcontact nsubdiffcont
key mos.n.well ""
key mos.p.well nwell
key mos.n.w_min 420 diff/tap.2
key mos.p.w_min 420 diff/tap.2
key mos.n.l_min 150 poly.1a
key mos.p.l_min 150 poly.1a

# poly and gate
key poly.space 210 poly.2
key gate.diff_extension 250 poly.7
key gate.poly_extension 130 poly.8

# contacts
key contact.size 170 licon.1
key contact.space 170 licon.2
key contact.gate_space 55 licon.11
key contact.diff_enclosure 60 licon.5c
key contact.tap_enclosure 120 licon.7
key contact.poly_enclosure 50 licon.8
key contact.poly_enclosure_end 80 licon.8a
key mos.n.polycontact_space 190 licon.14
key mos.p.polycontact_space 235 licon.9+psdm.5a

# stacks from a contact up to metal1, each layer with its enclosure of the
# contact across and along a strap
key stack.diff {{locali 0 80} {viali 0 0} {metal1 30 60}} li.5+met1.4+met1.5
key stack.tap {{locali 0 80} {viali 0 0} {metal1 30 60}} li.5+met1.4+met1.5
key stack.poly {{locali 0 80}} li.5
key stack.tap_row_space 190 licon.2+mcon.2
key stack.polymetal {{locali 0 80} {viali 0 0} {metal1 30 60}} li.5+met1.4+met1.5

# Metals. A line at least as wide as the wide width keeps the wide space
# from other nets. Metal1 and metal2 have one wide-metal rule and no
# largest width here, so those keys are empty. Metal1 attached to a line
# that wide keeps the halo space from other metal1 so attached, over the
# halo length from the line. Areas are in nm2.
key li.space 170 li.3
key m1.space 140 met1.2
key m1.wide_width 3005 met1.3b
key m1.wide_space 280 met1.3b
key m1.wider_width ""
key m1.wider_space ""
key m1.max_width ""
key m1.min_area 83000 met1.6
key m1.halo_length 280 met1.3a
key m1.halo_space 280 met1.3a
key via1.size 260 via.1a+2*via.4a
key via1.m1_enclosure 30 via.5a-via.4a
key via1.m2_enclosure 30 met2.5-met2.4
key m2.space 140 met2.2
key m2.wide_width 3005 met2.3b
key m2.wide_space 280 met2.3b
key m2.wider_width ""
key m2.wider_space ""
key m2.max_width ""
key m2.min_area 67600 met2.6

# wells and taps
key well.tap_enclosure 180 diff/tap.10
key tap.diff_space 270 diff/tap.3

# Resistor arrays. Each entry of res.entries is a poly resistor of the kit
# under the name that the generator's model parameter takes: its model, or
# a model for each width where the kit has only those, the Magic types of
# its body, its ends and the contact in each end, and the stack from that
# contact to metal1. The xpc end is its own contact and carries locali.
# Magic extracts a res_xhigh_po 0.16 um longer than its drawn body, the
# length delta here. Sheet and end resistance are those of the kit's typical
# models in mohm, with the end resistance of both ends as c0 + c1/w + c2/w2
# for w in um, for the hand check of the resistor bench. Magic writes
# every layer of this resistor, so the implant block keys are empty.
key res.prefix X
key res.size_suffix ""
key res.entries pplus
key res.default res_xhigh_po
key res.pplus.name res_xhigh_po
key res.pplus.model ""
key res.pplus.width_models {350 sky130_fd_pr__res_xhigh_po_0p35 690 sky130_fd_pr__res_xhigh_po_0p69 1410 sky130_fd_pr__res_xhigh_po_1p41 2850 sky130_fd_pr__res_xhigh_po_2p85 5730 sky130_fd_pr__res_xhigh_po_5p73} {the widths of the res_xhigh_po models}
key res.pplus.layer uhrpoly
key res.pplus.w_min 350 {P+ poly.1a}
key res.pplus.l_min 500 {the least l of the kit's res_xhigh_po device}
key res.pplus.length_delta 160
key res.pplus.end_layer xpc
key res.pplus.end_length 2160 licon.1c+li.5
key res.pplus.contact xpc
key res.pplus.contact_space 0
key res.pplus.contact_length 2160 licon.1c+li.5
key res.pplus.contact_inset 0
key res.pplus.stack {{viali 0 0} {metal1 30 60}} met1.4+met1.5
key res.pplus.space 480 poly.9
key res.pplus.tap_space 480 poly.9
key res.pplus.marker_gds 66/13
key res.pplus.block_gds ""
key res.pplus.block_enclosure ""
key res.pplus.block_space ""
key res.pplus.sheet_mohm 2000000
key res.pplus.end_mohm {20576 331730 -46620}

# The metal2 track of each net of a resistor array. The current of a group
# runs along its tracks, and the ratio error grows with their resistance
# between neighbouring units over the unit's. 6 um gives 0.125 ohm a square
# times the pitch over the width, about 0.13 ohm, for the gallery's
# 5.73 um units of 6.21 um pitch.
key res.track 6000

# Widths that the generators take when a cell gives none. The guard ring is
# the least ring, and the bus is wider than a via1 with its metal2 enclosure.
key default.bus 500
key default.guard 290 licon.1+2*licon.5c

# coil: winding on metal5, underpass on metal4, their via, the metal5
# resistor marker and the metal4 one of each winding's first port, with the
# GDS layers that the coil checks read
key coil.winding_layer metal5
key coil.underpass_layer metal4
key coil.via_layer via4
key coil.marker_layer rm5
key coil.winding_gds 72/20
key coil.underpass_gds 71/20
key coil.winding_label_gds 72/5
key coil.underpass_label_gds 71/5
key coil.via_gds 71/44
key coil.marker_gds 72/13
key coil.port_marker_layer rm4
key coil.port_marker_gds 71/13
key coil.width 1600 met5.1
key coil.space 1600 met5.2
key coil.underpass_space 300 met4.2
key coil.underpass_wide_width 3005 met4.5b
key coil.underpass_wide_space 400 met4.5b
key coil.via_size 1180 via4.1+2*via4.4
key coil.via_enclosure 120 met5.3-via4.4
key coil.resistor sky130_fd_pr__res_generic_m5
key coil.recognition resistors
key coil.port_resistor sky130_fd_pr__res_generic_m4

# The coil is recognised as chains of metal resistors, so the inductor keys
# of the other table are empty here.
key coil.inductor ""
key coil.winding_device ""
key coil.inductor_gds ""
key coil.inductor_pin_gds ""
key coil.inductor_pin_label_gds ""
key coil.device_text_gds ""

# Sheet resistance of the coil layers and the resistance of one via4 cut,
# in mohm, at the typical corner of the kit's Magic extraction rules.
key coil.winding_sheet_mohm 29
key coil.underpass_sheet_mohm 47
key coil.via_cut_mohm 380

# Electrical values of the coil layers for the model builder, from the
# extract section of the sky130A Magic technology file at its typical
# corner. Heights are those of the middle of each metal above the
# substrate. Capacitance is in aF per um2 of area, aF per um of edge
# (fringe to the substrate) and, for the sidewall between two edges of one
# layer, aF per um of run times um, divided by the gap plus the offset.
# The crossing value is the area capacitance of the winding over the
# underpass. A via4 cut array keeps the border inside the via and has the
# cut size and space of the file's cifoutput squares-grid rule.
key coil.winding_thickness_um 1.26
key coil.underpass_thickness_um 0.845
key coil.winding_height_um 6.0011
key coil.underpass_height_um 4.4436
key coil.winding_area_af_um2 6.32
key coil.winding_fringe_af_um 38.85
key coil.winding_sidewall_af 155
key coil.winding_sidewall_offset_um 0.5
key coil.underpass_area_af_um2 8.42
key coil.underpass_fringe_af_um 36.68
key coil.underpass_sidewall_af 94.0
key coil.underpass_sidewall_offset_um 0.57
key coil.crossing_area_af_um2 68.33
# Fringe from an edge of one coil layer onto the other layer's metal beyond
# it, in aF per um of edge, from that extract section's defaultsideoverlap
# rules of allm5 onto allm4 and of allm4 onto allm5. It spreads over the
# distance from the edge by the crossing value.
key coil.winding_fringe_underpass_af_um 82.82
key coil.underpass_fringe_winding_af_um 46.98
key coil.sidewall_halo_um 8
key coil.via_cut_border_nm 190
key coil.via_cut_size_nm 800
key coil.via_cut_space_nm 800

# metal5 has no wide-metal spacing rule
key coil.wide_width ""
key coil.wide_space ""

# Metal4 that a square wider than 3 um covers is large metal4, and metal4
# within 0.4 um of it keeps 0.4 um from other such metal4 (met4.5a).
key coil.underpass_large_width 3005 met4.5a

# metal4 and metal5 need no slits
key coil.slit_width ""

# Capacitor arrays. The MIM capacitor is mimcap over a metal3 bottom plate,
# its top plate contacted by mimcc up to metal4, from the types, drc and
# extract sections of the sky130A Magic technology file and the kit's
# KLayout deck. The model's subcircuit takes w and l in um, top plate first.
# Top plates are joined on metal5 buses through via4, bottom plates on
# metal2 buses through via2, and a dummy's top is shorted to its bottom
# through via3. The dummies' metal2 bus descends to the guard ring's
# metal1 through the vias of the descent list, each with its size and the
# enclosure by the metals above and below it.
key mim.name cap_mim_m3_1
key mim.model sky130_fd_pr__cap_mim_m3_1
key mim.size_suffix ""
key mim.layer mimcap
key mim.contact mimcc
key mim.bottom metal3
key mim.top metal4
key mim.top_bus metal5
key mim.bottom_bus metal2
key mim.top_via via4
key mim.bottom_via via2
key mim.short_via via3
key mim.descent {{via1 metal1 260 30}} via.1a+2*via.4a+via.5a
key mim.min_width 1000 capm.1
key mim.max_width 20000 capm.6
key mim.min_area ""
key mim.max_area ""
key mim.max_aspect ""
key mim.bottom_enclosure 140 capm.3
key mim.contact_enclosure 80 capm.4-via3.4
key mim.top_enclosure 0
# Bottom plates of two units keep 1.2 um (capm.2b), and so a mimcap keeps
# 1.34 um from the next unit's metal3, which Magic's full rules ask.
key mim.space 1480 capm.2b+2*capm.3
key mim.short_space 0 capm.5-capm.3
key mim.top_space 400 met4.5b
key mim.top_via_size 1180 via4.1+2*via4.4
key mim.top_via_enclosure 120 met5.3-via4.4
key mim.top_bus_width 1600 met5.1
key mim.top_bus_space 1600 met5.2
key mim.bottom_via_size 280 via2.1a+2*via2.4
key mim.bottom_via_enclosure 45 via2.4a-via2.4
key mim.bottom_bus_width 500
key mim.bottom_bus_space 140 met2.2
key mim.bottom_space 300 met3.2
key mim.short_via_size 320 via3.1+2*via3.4
key mim.short_via_enclosure 30 via3.5-via3.4
