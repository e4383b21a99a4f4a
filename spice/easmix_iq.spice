* ----------------------------------------------------------------------------
* easmix_iq.spice  Quadrature mixer pair with estimated wire loads
* ----------------------------------------------------------------------------

.subckt easmix_iq VDD VSS RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF EN
+       TRIM0 TRIM1 TRIM2 TRIM3

* ----------------------------------------------------------------------------
* Shared blocks
* ----------------------------------------------------------------------------

xtrim    VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3
+        SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ENA ENB easmix_trim
xbias    VDD VSS IREF ENA ENB NBIAS PBIAS VB_RF VB_LO TGP WAKE easmix_bias_iq
xdac     VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+        ENA VREF easmix_dac

* ----------------------------------------------------------------------------
* I channel
* ----------------------------------------------------------------------------

xinputi  RFP RFN LOIP LOIN RFGPI RFGNI LOGPI LOGNI VB_RF VB_LO VSS easmix_input
xcorei   VDD VSS RFGPI RFGNI LOGPI LOGNI IFIP IFIN CMSI TGI easmix_core
xshifti  VDD VSS CMSI VREF NBIAS VSPI VRPI easmix_shift
xerrampi VDD VSS VSPI VRPI PBIAS ENB WAKE TGP TGI easmix_erramp

* ----------------------------------------------------------------------------
* Q channel
* ----------------------------------------------------------------------------

xinputq  RFP RFN LOQP LOQN RFGPQ RFGNQ LOGPQ LOGNQ VB_RF VB_LO VSS easmix_input
xcoreq   VDD VSS RFGPQ RFGNQ LOGPQ LOGNQ IFQP IFQN CMSQ TGQ easmix_core
xshiftq  VDD VSS CMSQ VREF NBIAS VSPQ VRPQ easmix_shift
xerrampq VDD VSS VSPQ VRPQ PBIAS ENB WAKE TGP TGQ easmix_erramp

* ----------------------------------------------------------------------------
* Wire loads, RF and LO
* ----------------------------------------------------------------------------

* Each RF pin reaches both input networks, one route of the single
* mixer's length to each, so twice its load
cw_rfp      RFP    VSS  40f
cw_rfn      RFN    VSS  40f
* Each channel has its own LO pins and a route like the single mixer's
cw_loip     LOIP   VSS  20f
cw_loin     LOIN   VSS  20f
cw_loqp     LOQP   VSS  20f
cw_loqn     LOQN   VSS  20f
* Gate bias lines from the shared bias to both input networks
cw_vb_rf    VB_RF  VSS  30f
cw_vb_lo    VB_LO  VSS  30f

* ----------------------------------------------------------------------------
* Wire loads, easmix_bias
* ----------------------------------------------------------------------------

* The bias block sits between the channels, so each line that serves a
* channel block runs about 150 um to either side, twice the single route.
* IREF comes from its pin to the bias alone, as in the single mixer.
cw_iref     IREF   VSS  20f
cw_nbias    NBIAS  VSS  80f
cw_pbias    PBIAS  VSS  50f
cw_tgp      TGP    VSS  40f
cw_wake     WAKE   VSS  30f

* ----------------------------------------------------------------------------
* Wire loads, easmix_trim
* ----------------------------------------------------------------------------

* The selects stay between the logic and the DAC, as in the single mixer.
* ENA reaches the bias and the DAC alone, ENB the bias and both amplifiers'
* clamps, so ENB gains a second amplifier route.
cw_sel0     SEL0   VSS  10f
cw_sel1     SEL1   VSS  10f
cw_sel2     SEL2   VSS  10f
cw_sel3     SEL3   VSS  10f
cw_sel4     SEL4   VSS  10f
cw_sel5     SEL5   VSS  10f
cw_sel6     SEL6   VSS  10f
cw_sel7     SEL7   VSS  10f
cw_sel8     SEL8   VSS  10f
cw_sel9     SEL9   VSS  10f
cw_sel10    SEL10  VSS  10f
cw_sel11    SEL11  VSS  10f
cw_sel12    SEL12  VSS  10f
cw_sel13    SEL13  VSS  10f
cw_sel14    SEL14  VSS  10f
cw_sel15    SEL15  VSS  10f
cw_ena      ENA    VSS  30f
cw_enb      ENB    VSS  50f

.ends easmix_iq
