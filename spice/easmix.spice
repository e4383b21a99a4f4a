* ----------------------------------------------------------------------------
* easmix.spice  Mixer top level with estimated wire loads
* ----------------------------------------------------------------------------

.subckt easmix VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM0 TRIM1 TRIM2 TRIM3

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xtrim   VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3
+       SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ENA ENB easmix_trim
xbias   VDD VSS IREF ENA ENB NBIAS PBIAS VB_RF VB_LO TGP WAKE easmix_bias
xdac    VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+       ENA VREF easmix_dac
xinput  RFP RFN LOP LON RFGP RFGN LOGP LOGN VB_RF VB_LO VSS easmix_input
xcore   VDD VSS RFGP RFGN LOGP LOGN IFP IFN CMS TG easmix_core
xshift  VDD VSS CMS VREF NBIAS VSP VRP easmix_shift
xerramp VDD VSS VSP VRP PBIAS ENB WAKE TGP TG easmix_erramp

* ----------------------------------------------------------------------------
* Wire loads, easmix_input
* ----------------------------------------------------------------------------

* Pad-side routes to the input network and the bias lines to its resistors
cw_rfp      RFP    VSS  20f
cw_rfn      RFN    VSS  20f
cw_lop      LOP    VSS  20f
cw_lon      LON    VSS  20f
cw_vb_rf    VB_RF  VSS  15f
cw_vb_lo    VB_LO  VSS  15f

* ----------------------------------------------------------------------------
* Wire loads, easmix_bias
* ----------------------------------------------------------------------------

* Bias lines run to the shift, amplifier and DAC about 150 um away
cw_iref     IREF   VSS  20f
cw_nbias    NBIAS  VSS  40f
cw_pbias    PBIAS  VSS  25f
cw_tgp      TGP    VSS  20f
cw_wake     WAKE   VSS  15f

* ----------------------------------------------------------------------------
* Wire loads, easmix_trim
* ----------------------------------------------------------------------------

* Select and enable routes from the logic to the DAC and the bias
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
cw_enb      ENB    VSS  30f

.ends easmix
