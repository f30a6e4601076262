# Rule values are in nm and come from the IHP SG13G2 Layout Rules (Rev. 0.4),
# section 3.1 for the grid and chapter 5 for the layers, whose rule names the
# third field gives. The drc section of the kit's Magic technology file
# states the same rules on Magic's layers, and gives the drawn
# sizes of Magic's vias and the metal1 wide-spacing width. Magic layer names
# come from the types section of that file. Model names are those of the
# kit's ngspice MOS models, whose subcircuits take w and l in metres.

# SG13G2 has no local interconnect. Contacts land on Metal1, so the layer
# that the generators call li is metal1 with the metal1 spacing.

# grid
key grid.nm 5
key grid.magic_units 1

# layers
key layer.poly poly
key layer.polycontact polycont
key layer.li metal1
key layer.m1 metal1
key layer.via1 via1
key layer.m2 metal2

# GDS layers that the guard ring check reads, from the cifoutput section of
# the kit's Magic technology file. Diffusion and tap are both Activ, and the
# check tells them apart by the gates on them. Magic writes the body of a
# poly resistor (rppd, rhigh, rsil) as PolyRes without GatPoly, which it
# writes only at the two ends, and the kit's KLayout LVS deck builds each of
# these resistors from PolyRes. The wiring is Metal1 over the contacts.
key check.diff_gds 1/0
key check.tap_gds 1/0
key check.poly_gds 5/0
key check.nwell_gds 31/0
key check.psd_gds 14/0
key check.contact_gds 6/0
key check.wiring_gds 8/0
key check.resistor_gds {128/0}
key check.mim_gds {36/0}

# devices
key mos.n.model sg13_lv_nmos
key mos.p.model sg13_lv_pmos
key mos.prefix X
key mos.size_suffix u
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

# Every column is contacted over the whole finger width, so the least W is a
# contact with its Activ enclosure on both sides, above the 150 nm of Act.a.
key mos.n.w_min 300 Cnt.a+2*Cnt.c
key mos.p.w_min 300 Cnt.a+2*Cnt.c
key mos.n.l_min 130 Gat.a1
key mos.p.l_min 130 Gat.a2

# poly and gate
key poly.space 180 Gat.b
key gate.diff_extension 230 Act.c
key gate.poly_extension 180 Gat.c

# contacts
key contact.size 160 Cnt.a
key contact.space 180 Cnt.b
key contact.gate_space 110 Cnt.f
key contact.diff_enclosure 70 Cnt.c
key contact.tap_enclosure 70 Cnt.c
key contact.poly_enclosure 70 Cnt.d
key contact.poly_enclosure_end 70 Cnt.d
key mos.n.polycontact_space 140 Cnt.e
key mos.p.polycontact_space 140 Cnt.e

# Stacks from a contact up to metal1, each layer with its enclosure of the
# contact across and along a strap. Metal1 needs no enclosure across a
# contact and an endcap along it. The rows of a tap are spaced by Cnt.b1,
# because a wide ring holds an array of more than four rows and columns.
key stack.diff {{metal1 0 50}} M1.c+M1.c1
key stack.tap {{metal1 0 50}} M1.c+M1.c1
key stack.poly {{metal1 0 50}} M1.c+M1.c1
key stack.tap_row_space 200 Cnt.b1
key stack.polymetal {{metal1 0 50}} M1.c+M1.c1

# Metals. Magic draws a via1 with the 5 nm enclosure of Mn.c around its cut,
# and the enclosures below are the endcap less that. A line at least as
# wide as a wide width keeps that rule's space from other nets, whatever
# its parallel run, and the generators draw no slots, so a line can't be
# wider than Slt.c allows without them (30 um in the drc section of the
# kit's Magic technology file). No rule spaces the metal attached
# to a wide line, so the halo keys are empty. Areas are in nm2.
key li.space 180 M1.b
key m1.space 180 M1.b
key m1.wide_width 305 M1.e
key m1.wide_space 220 M1.e
key m1.wider_width 10005 M1.f
key m1.wider_space 600 M1.f
key m1.max_width 30000 Slt.c
key m1.min_area 90000 M1.d
key m1.halo_length ""
key m1.halo_space ""
key via1.size 200 V1.a+2*Mn.c
key via1.m1_enclosure 45 V1.c1-Mn.c
key via1.m2_enclosure 45 Mn.c1-Mn.c
key m2.space 210 Mn.b
key m2.wide_width 395 Mn.e
key m2.wide_space 240 Mn.e
key m2.wider_width 10005 Mn.f
key m2.wider_space 600 Mn.f
key m2.max_width 30000 Slt.c
key m2.min_area 144000 Mn.d

# wells and taps
key well.tap_enclosure 240 NW.e
key tap.diff_space 210 Act.b

# Resistor arrays. Each entry of res.entries is a poly resistor of the kit
# under the name that the generator's model parameter takes: its model, or
# a model for each width where the kit has only those, the Magic types of
# its body, its ends and the contact in each end, and the stack from that
# contact to metal1. Magic's salicide block ends with the body, so the
# contact row keeps Rppd.c's 0.2 um, no more and no less, from the body,
# and the cuts are squares (CntB.h1). The ring's tap keeps the EXTBlock that Magic
# grows 0.18 um around the poly 0.31 um from its pSD, which reaches 0.03 um
# past the tap. Sheet and end resistance are those of the kit's typical
# models in mohm, with the end resistance of both ends as c0 + c1/w + c2/w2
# for w in um, for the hand check of the resistor bench. Magic writes no
# EXTBlock, so domlay/resblock.py adds it to the GDS around the poly of
# every resistor that the marker shows, closing gaps narrower than EXTB.b.
key res.prefix X
key res.size_suffix u
key res.entries pplus
key res.default rppd
key res.pplus.name rppd
key res.pplus.model rppd
key res.pplus.width_models ""
key res.pplus.layer pres
key res.pplus.w_min 500 Rppd.a
key res.pplus.l_min 500 Rppd.e
key res.pplus.length_delta 0
key res.pplus.end_layer poly
key res.pplus.end_length 430 Rppd.c+Cnt.a+Cnt.d
key res.pplus.contact polycont
key res.pplus.contact_space 200 Rppd.c
key res.pplus.contact_length 160 Cnt.a
key res.pplus.contact_inset 70 Cnt.d
key res.pplus.stack {{metal1 50 50}} M1.c1
key res.pplus.space 420 Sal.b
key res.pplus.tap_space 520 Rppd.d+EXTB.c
key res.pplus.marker_gds 128/0
key res.pplus.block_gds 111/0
key res.pplus.block_enclosure 180 Rppd.d
key res.pplus.block_space 310 EXTB.b
key res.pplus.sheet_mohm 260000
key res.pplus.end_mohm {0 70000 0}

# The metal2 track of each net of a resistor array. The current of a group
# runs along its tracks, and the ratio error grows with their resistance
# between neighbouring units over the unit's. 3 um gives 0.088 ohm a square
# times the pitch over the width, about 0.13 ohm, for the gallery's
# 4 um units of 4.42 um pitch.
key res.track 3000

# Widths that the generators take when a cell gives none. The bus is the
# widest metal1 below the wide-metal width of M1.e, and the guard ring is
# the least ring.
key default.bus 300 M1.e
key default.guard 300 Cnt.a+2*Cnt.c

# Coil: winding on TopMetal2, underpass on TopMetal1, TopVia2 between them,
# the TopMetal2 resistor marker and the TopMetal1 one of each winding's
# first port, with the GDS layers that the coil checks read. Magic draws a
# TopVia2 with the TopMetal1 enclosure around its cut, and TopMetal2 needs
# no more. TopMetal1 has no wide-metal rule, so its wide spacing is the
# ordinary one. The resistors are the TopMetal2 and TopMetal1 resistors of
# the kit's KLayout LVS deck, which signoff refuses as ideal elements, so
# the coil is recognised as an inductor below and draws no resistor marker.
# The marker keys stay for the geometry record's layers.
key coil.winding_layer metal7
key coil.underpass_layer metal6
key coil.via_layer via6
key coil.marker_layer rm7
key coil.winding_gds 134/0
key coil.underpass_gds 126/0
key coil.winding_label_gds 134/25
key coil.underpass_label_gds 126/25
key coil.via_gds 133/0
key coil.marker_gds 134/29
key coil.port_marker_layer rm6
key coil.port_marker_gds 126/29
key coil.width 2000 TM2.a
key coil.space 2000 TM2.b
key coil.underpass_space 1640 TM1.b
key coil.underpass_wide_width 1640 TM1.a
key coil.underpass_wide_space 1640 TM1.b
key coil.via_size 1900 TV2.a+2*TV2.c
key coil.via_enclosure 0 TV2.d-TV2.c
key coil.resistor res_topmetal2
key coil.port_resistor res_topmetal1

# The coil is recognised by the inductor marker of the kit's LVS deck, with
# its pins and their texts, and the device's name as a text on the TEXT
# layer. Magic writes none of these but the marker, so they are added to the
# GDS from the geometry record.
key coil.recognition inductor
key coil.inductor inductor3
key coil.winding_device inductor
key coil.inductor_gds 27/0
key coil.inductor_pin_gds 27/2
key coil.inductor_pin_label_gds 27/25
key coil.device_text_gds 63/0

# Sheet resistance of the coil layers and the resistance of one TopVia2 cut,
# in mohm, at the typical corner of the kit's Magic extraction rules.
key coil.winding_sheet_mohm 11
key coil.underpass_sheet_mohm 18
key coil.via_cut_mohm 1100

# Electrical values of the coil layers for the model builder. Capacitance
# comes from the extract section of the kit's Magic technology file at its
# typical corner, whose values are taken from IHP's capacitance models.
# Thickness and height come from the kit's cross-section script for field
# solvers (libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs). Heights are those
# of the middle of each metal above the substrate. Capacitance is in aF per
# um2 of area, aF per um of edge (fringe to the substrate) and, for the
# sidewall between two edges of one layer, aF per um of run times um,
# divided by the gap plus the offset. The crossing value is the area
# capacitance of the winding over the underpass. A TopVia2 cut array keeps
# the border inside the via and has the cut size and space of the file's
# cifoutput squares-grid rule.
key coil.winding_thickness_um 3.0
key coil.underpass_thickness_um 2.0
key coil.winding_height_um 12.73
key coil.underpass_height_um 7.43
key coil.winding_area_af_um2 3.233
key coil.winding_fringe_af_um 31.175
key coil.winding_sidewall_af 227.323
key coil.winding_sidewall_offset_um 1.893
key coil.underpass_area_af_um2 5.649
key coil.underpass_fringe_af_um 37.383
key coil.underpass_sidewall_af 162.172
key coil.underpass_sidewall_offset_um 0.343
key coil.crossing_area_af_um2 12.965
# Fringe from an edge of one coil layer onto the other layer's metal beyond
# it, in aF per um of edge, from that extract section's defaultsideoverlap
# rules of allm7 onto allm6 and of allm6 onto allm7. It spreads over the
# distance from the edge by the crossing value.
key coil.winding_fringe_underpass_af_um 44.735
key coil.underpass_fringe_winding_af_um 33.071
key coil.sidewall_halo_um 8
key coil.via_cut_border_nm 500
key coil.via_cut_size_nm 900
key coil.via_cut_space_nm 1060

# A winding wider than 5 um keeps 5 um from its neighbours, which the kit's
# deck does not check under the inductor marker. The generator holds it for
# every side, though the rule needs a parallel run of more than 50 um.
key coil.wide_width 5005 TM2.bR
key coil.wide_space 5000 TM2.bR

# TopMetal1 has no rule for metal near large TopMetal1.
key coil.underpass_large_width ""

# TopMetal1 and TopMetal2 wider than 30 um need slits. The kit's KLayout
# deck finds the wider part as what survives a shrink by 15 um, so a
# winding of 30 um fails, mostly on its diagonals, which are drawn a
# fraction of a grid step wider than W. The slits would also make the LVS
# deck measure the coil's spacing across them, so the generator draws none.
key coil.slit_width 30000 Slt.c.TM1+Slt.c.TM2

# Capacitor arrays. The MIM capacitor is mimcap over a Metal5 bottom plate,
# its top plate contacted by mimcc (Vmim) up to TopMetal1, from the types,
# drc and extract sections of the kit's Magic technology files, the kit's
# KLayout decks and the IHP SG13G2 Layout Rules. The model's subcircuit
# takes w and l in metres, top plate first. Top plates are joined on
# TopMetal2 buses through TopVia2, bottom plates on Metal4 buses through
# Via4, and a dummy's top is shorted to its bottom through TopVia1. The
# dummies' Metal4 bus descends to the guard ring's Metal1 through the vias
# of the descent list, each with its size and the enclosure by the metals
# above and below it. PWell:block (Magic's pblock) is never drawn, because
# over a MIM it makes the KLayout LVS deck and Magic extract cap_rfcmim.
key mim.name cap_cmim
key mim.model cap_cmim
key mim.size_suffix u
key mim.layer mimcap
key mim.contact mimcc
key mim.bottom metal5
key mim.top metal6
key mim.top_bus metal7
key mim.bottom_bus metal4
key mim.top_via via6
key mim.bottom_via via4
key mim.short_via via5
key mim.descent {{via3 metal3 200 45} {via2 metal2 200 45} {via1 metal1 200 45}} Vn.a+2*Mn.c+Vn.c1
key mim.min_width 1140 MIM.a
key mim.max_width ""
key mim.min_area 1300000 MIM.f
key mim.max_area 5625000000 MIM.g
key mim.max_aspect ""
key mim.bottom_enclosure 600 MIM.c
# Magic's mimcc is drawn with the MIM.d enclosure of its cuts, so it covers
# the whole mimcap. TopMetal1 covers the plate, because MIM.e keeps other
# TopMetal1 edges 0.6 um from the MIM.
key mim.contact_enclosure 0
key mim.top_enclosure 600 MIM.e
key mim.space 2840 TM1.b+2*MIM.e
key mim.short_space 600 MIM.c+MIM.d+M5.b
key mim.top_space 1640 TM1.b
key mim.top_via_size 1900 TV2.a+2*TV2.c
key mim.top_via_enclosure 0 TV2.d-TV2.c
key mim.top_bus_width 2000 TM2.a
key mim.top_bus_space 2000 TM2.b
key mim.bottom_via_size 200 V4.a+2*Mn.c
key mim.bottom_via_enclosure 45 Mn.c1-Mn.c
key mim.bottom_bus_width 500
key mim.bottom_bus_space 240 Mn.e
key mim.bottom_space 240 Mn.e
key mim.short_via_size 620 TV1.a+2*TV1.c
key mim.short_via_enclosure 320 TV1.d-TV1.c
