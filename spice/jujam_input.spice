* JUJAM input network
.subckt jujam_input rfp rfn gp gn vb vss

* coupling capacitors, top plate on the gate
xcc_p gp rfp sky130_fd_pr__cap_mim_m3_1 w=45 l=45        $ 4 pF
xcc_n gn rfn sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* gate bias
xrb_p vb gp vss sky130_fd_pr__res_high_po_0p35 l=21      $ about 20 kohm, 80 ns with Cc
xrb_n vb gn vss sky130_fd_pr__res_high_po_0p35 l=21

* VB decoupling
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30         $ 1.8 pF
.ends
