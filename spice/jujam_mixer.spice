* JUJAM mixer
.include jujam_lo_buffer.spice
.include jujam_core.spice
.include jujam_vb_gen.spice
.include jujam_if_load.spice
.include jujam_input.spice

* mixer with the CMFB loop open between CMFB and PG
.subckt jujam_mixer_open rfp rfn lop lon iref mode outp outn cmfb pg vdd vss

* LO buffers
xbuffer_a lop da vdd vss jujam_lo_buffer
xbuffer_b lon db vdd vss jujam_lo_buffer

* input network
xinput rfp rfn gp gn vb vss jujam_input

* blocks
xcore da db gp gn outp outn mode vdd vss jujam_core
xbias iref vb nbias vdd vss jujam_vb_gen
xload outp outn cmfb pg nbias mode vdd vss jujam_if_load
.ends

* mixer with the CMFB loop closed
.subckt jujam_mixer rfp rfn lop lon iref mode outp outn vdd vss
xopen rfp rfn lop lon iref mode outp outn cmfb cmfb vdd vss jujam_mixer_open
.ends
