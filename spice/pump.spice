* ----------------------------------------------------------------------------
* pump.spice  two-stage cross-coupled charge pump with its drivers
* ----------------------------------------------------------------------------

.subckt pump PH1 PH2 V1 VOUT VDD VSS

* ----------------------------------------------------------------------------
* Bottom-plate drivers
* ----------------------------------------------------------------------------

* Each plate rises on its own phase and falls on the other, so both plates
* of a stage move on the same PH edge. Stage 2 runs in antiphase, so its CKA
* takes the phases of CK1B.
*       UP   DOWN  OUT   VDD  VSS
xdrv1a  PH1  PH2   CK1A  VDD  VSS  clkdrv
xdrv1b  PH2  PH1   CK1B  VDD  VSS  clkdrv
xdrv2a  PH2  PH1   CK2A  VDD  VSS  clkdrv
xdrv2b  PH1  PH2   CK2B  VDD  VSS  clkdrv

* ----------------------------------------------------------------------------
* Doubler stages
* ----------------------------------------------------------------------------

*       VIN  VOUT  CKA   CKB   FA   FB   IA    IB    LA   LB   VSS
x1      VDD  V1    CK1A  CK1B  FA1  FB1  CK1A  CK1B  VSS  VSS  VSS  doubler
x2      V1   VOUT  CK2A  CK2B  FA2  FB2  FB1   FA1   FA1  FB1  VSS  doubler

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------

cw_ck1a  CK1A  VSS  40f
cw_ck1b  CK1B  VSS  40f
cw_ck2a  CK2A  VSS  40f
cw_ck2b  CK2B  VSS  40f
cw_fa1   FA1   VSS  20f
cw_fb1   FB1   VSS  20f
cw_v1    V1    VSS  30f

.ends pump
