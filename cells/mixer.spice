* ==============================================================================
* mixer.spice          upconversion Gilbert mixer, top cell
* ==============================================================================

.subckt mixer BBP BBN LOP LON RFP RFN VDD VSS
xgm   BBP   BBN   EP    EN    IBN   IBP   VDD   VSS   gm_cell
xqd   RFP   RFN   QP    QN    EP    EN    VSS   quad
xld   RFP   RFN   VDD   VSS   load
xlo   LOP   LON   QP    QN    ITAIL IBASE VREF  VDD   VSS   lo_buffer
xbs   IBN   IBP   ITAIL IBASE VDD   VSS   bias
xdc   VDD   VSS   decap
xcl   EP    EN    VREF  VSS   clamp
.ends mixer
