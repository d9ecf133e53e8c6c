* JUJAM mixer
.include jujam_lo_buffer.spice
.include jujam_core.spice
.include jujam_vb_gen.spice
.include jujam_if_load.spice

* mixer with the CMFB loop open between CMFB and PG
.subckt jujam_mixer_open rfp rfn lop lon iref mode outp outn cmfb pg vdd vss

* LO buffers
xbuffer_a lop da vdd vss jujam_lo_buffer
xbuffer_b lon db vdd vss jujam_lo_buffer

* input network
xcc_p gp rfp sky130_fd_pr__cap_mim_m3_1 w=45 l=45        $ 4 pF, top plate on the gate
xcc_n gn rfn sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xrb_p vb gp vss sky130_fd_pr__res_high_po_0p35 l=21      $ about 20 kohm, 80 ns with Cc
xrb_n vb gn vss sky130_fd_pr__res_high_po_0p35 l=21
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30         $ 1.8 pF VB decoupling

* blocks
xcore da db gp gn outp outn mode vdd vss jujam_core
xbias iref vb nbias vdd vss jujam_vb_gen
xload outp outn cmfb pg nbias mode vdd vss jujam_if_load
.ends

* mixer with the CMFB loop closed
.subckt jujam_mixer rfp rfn lop lon iref mode outp outn vdd vss
xopen rfp rfn lop lon iref mode outp outn cmfb cmfb vdd vss jujam_mixer_open
.ends
