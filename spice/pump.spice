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

*       VIN  VOUT  CKA   CKB   FA   FB   IA    IB    LA   LB   VSS  WA   WB
x1      VDD  V1    CK1A  CK1B  FA1  FB1  CK1A  CK1B  VSS  VSS  VSS  WA1  WB1  doubler
x2      V1   VOUT  CK2A  CK2B  FA2  FB2  FB1   FA1   FA1  FB1  VSS  WA2  WB2  doubler

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------

* Each stage's p-well and its deep n-well are tied to the stage input, and
* each stage-2 gate inverter's to its low rail, so the wells that meet the
* substrate are the deep n-wells and the serial PMOS n-wells WA and WB. The
* stage-1 gate inverters pull down to VSS and need no isolated well. Every
* junction is a kit diode on the doubler's own nets, placed here rather
* than in the doubler so that LVS of the drawn cell has no device to match
* for it.
* The kit's combined model set names its n-well to substrate diode pd2nw;
* it has the parameters of ps2nw in the ngspice set, which the combined set
* lacks. Each n-well holds its serial PMOS, its two 24/0.5 well switches and
* the other side's 8/0.5 gate-inverter PMOS in one row. With their guard
* rings as Magic's device generator draws them (7.0 x 8.0, 5.45 x 9.0 and
* 3.9 x 7.0 um), the row is 21.8 x 9.0 um.
*          anode  cathode  model                                        area       perimeter
xddnw1     VSS    DNW1     sky130_fd_pr__model__parasitic__diode_ps2dn  area=800   perim=113
xddnw2     VSS    DNW2     sky130_fd_pr__model__parasitic__diode_ps2dn  area=800   perim=113
xdinva2    VSS    FA1      sky130_fd_pr__model__parasitic__diode_ps2dn  area=650   perim=102
xdinvb2    VSS    FB1      sky130_fd_pr__model__parasitic__diode_ps2dn  area=650   perim=102
xdwa1      VSS    WA1      sky130_fd_pr__model__parasitic__diode_pd2nw  area=195   perim=61
xdwb1      VSS    WB1      sky130_fd_pr__model__parasitic__diode_pd2nw  area=195   perim=61
xdwa2      VSS    WA2      sky130_fd_pr__model__parasitic__diode_pd2nw  area=195   perim=61
xdwb2      VSS    WB2      sky130_fd_pr__model__parasitic__diode_pd2nw  area=195   perim=61
rdnw1      DNW1   VDD      200
rdnw2      DNW2   V1       200

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------

cw_ck1a  CK1A  VSS  40f
cw_ck1b  CK1B  VSS  40f
cw_ck2a  CK2A  VSS  40f
cw_ck2b  CK2B  VSS  40f
cw_fa1   FA1   VSS  20f
cw_fb1   FB1   VSS  20f
* V1 runs from stage 1 to stage 2 and on to the discharge switch, which
* sits beside the pump, so its whole wire is counted here and not again in
* the top level.
cw_v1    V1    VSS  40f

.ends pump
