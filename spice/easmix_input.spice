* ----------------------------------------------------------------------------
* easmix_input.spice  RF and LO coupling and gate bias
* ----------------------------------------------------------------------------

.subckt easmix_input RFP RFN LOP LON RFGP RFGN LOGP LOGN VB_RF VB_LO VSS

* ----------------------------------------------------------------------------
* RF coupling
* ----------------------------------------------------------------------------
* 2.9 pF, ten times the pair's gate, two 27 um plates each to stay within
* the 30 um side of the kit's MIM generator
XCRP0  RFP    RFGP   sky130_fd_pr__cap_mim_m3_1       w=27  l=27
XCRP1  RFP    RFGP   sky130_fd_pr__cap_mim_m3_1       w=27  l=27
XCRN0  RFN    RFGN   sky130_fd_pr__cap_mim_m3_1       w=27  l=27
XCRN1  RFN    RFGN   sky130_fd_pr__cap_mim_m3_1       w=27  l=27
* 4 kohm, 13 ns with the coupling cap
XRRP   VB_RF  RFGP   VSS  sky130_fd_pr__res_high_po_0p69  l=7.3
XRRN   VB_RF  RFGN   VSS  sky130_fd_pr__res_high_po_0p69  l=7.3

* ----------------------------------------------------------------------------
* LO coupling and attenuator
* ----------------------------------------------------------------------------
* The LO is divided to about 0.3 V peak per side at the gates. A full
* 0.5 V swing lifts the quad sources far enough at code 15 to push the
* switches into triode, which costs about 1 dB of the upper trim span.
XCLP   LOP    LOGP   sky130_fd_pr__cap_mim_m3_1       w=22  l=22
XCLN   LON    LOGN   sky130_fd_pr__cap_mim_m3_1       w=22  l=22
* 0.2 pF across the gates, ratioed to the 1 pF coupling caps
XCLD   LOGP   LOGN   sky130_fd_pr__cap_mim_m3_1       w=10  l=10
* 5 kohm, 6 ns with the coupling cap and the quad gates
XRLP   VB_LO  LOGP   VSS  sky130_fd_pr__res_high_po_0p69  l=9.5
XRLN   VB_LO  LOGN   VSS  sky130_fd_pr__res_high_po_0p69  l=9.5

.ends easmix_input
