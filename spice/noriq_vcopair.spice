* ----------------------------------------------------------------------------
* noriq_vcopair.spice  Two current-starved five-stage ring VCOs
* ----------------------------------------------------------------------------

.subckt noriq_vcopair IA FA IB FB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD VSS

* ----------------------------------------------------------------------------
* RUN buffer
* ----------------------------------------------------------------------------

* One driver feeds both NAND stages by equal paths.
XMRB1   RUNB  RUN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ minimum
XMRB2   RUNB  RUN   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 $ twice the NMOS
XMRB3   RUNI  RUNB  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ minimum
XMRB4   RUNI  RUNB  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 $ twice the NMOS

* ----------------------------------------------------------------------------
* Ring A
* ----------------------------------------------------------------------------

* load loop
XMLA    IA    VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ Vsg 1.33 V at 12 uA, slow and cold, leaves IA near 1.1 V
XMFA    VDD   FA    VPA   VSS  sky130_fd_pr__nfet_01v8 W=2    L=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58 $ follower, VPA one NMOS Vgs below IA
XMTA    VPA   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58 $ half a unit, 6 uA puts the VP pole above crossover
XCCA    FA    VPA   sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ about 1.6 pF, above the gate load of VPA so the follower adds no lag

* NMOS mirror branch
XMCA    VNA   VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ equal to the load, 12 uA into the diode
XMDA    VNA   VNA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1:1 with the NMOS starving devices

* stages
XMSPA0  SAP0  VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ equal to the load, 12 uA per stage
XMIPA0  PA0   PA4   SAP0  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58 $ wide enough to pass 12 uA near its threshold, slow and cold
XMRPA0  PA0   RUNI  SAP0  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58 $ NAND on RUN, starved and loaded like the inverters
XMINA0  PA0   PA4   SAR0  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58 $ half the inner PMOS
XMRNA0  SAR0  RUNI  SAN0  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNA0  SAN0  VNA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58 $ copy of the diode, 12 uA per stage
XCLA0   PA0   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ about 13 fF, with the sampler sets about 100 MHz at tt

* stages 1 to 4, sized as stage 0
XMSPA1  SAP1  VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPA1  PA1   PA0   SAP1  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINA1  PA1   PA0   SAN1  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNA1  SAN1  VNA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLA1   PA1   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

XMSPA2  SAP2  VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPA2  PA2   PA1   SAP2  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINA2  PA2   PA1   SAN2  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNA2  SAN2  VNA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLA2   PA2   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

XMSPA3  SAP3  VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPA3  PA3   PA2   SAP3  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINA3  PA3   PA2   SAN3  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNA3  SAN3  VNA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLA3   PA3   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

XMSPA4  SAP4  VPA   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPA4  PA4   PA3   SAP4  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINA4  PA4   PA3   SAN4  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNA4  SAN4  VNA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLA4   PA4   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

* ----------------------------------------------------------------------------
* Ring B
* ----------------------------------------------------------------------------

* load loop
XMLB    IB    VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ Vsg 1.33 V at 12 uA, slow and cold, leaves IB near 1.1 V
XMFB    VDD   FB    VPB   VSS  sky130_fd_pr__nfet_01v8 W=2    L=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58 $ follower, VPB one NMOS Vgs below IB
XMTB    VPB   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58 $ half a unit, 6 uA puts the VP pole above crossover
XCCB    FB    VPB   sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ about 1.6 pF, above the gate load of VPB so the follower adds no lag

* NMOS mirror branch
XMCB    VNB   VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ equal to the load, 12 uA into the diode
XMDB    VNB   VNB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1:1 with the NMOS starving devices

* stages
XMSPB0  SBP0  VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ equal to the load, 12 uA per stage
XMIPB0  PB0   PB4   SBP0  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58 $ wide enough to pass 12 uA near its threshold, slow and cold
XMRPB0  PB0   RUNI  SBP0  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58 $ NAND on RUN, starved and loaded like the inverters
XMINB0  PB0   PB4   SBR0  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58 $ half the inner PMOS
XMRNB0  SBR0  RUNI  SBN0  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNB0  SBN0  VNB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58 $ copy of the diode, 12 uA per stage
XCLB0   PB0   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ about 13 fF, with the sampler sets about 100 MHz at tt

* stages 1 to 4, sized as stage 0
XMSPB1  SBP1  VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPB1  PB1   PB0   SBP1  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINB1  PB1   PB0   SBN1  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNB1  SBN1  VNB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLB1   PB1   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

XMSPB2  SBP2  VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPB2  PB2   PB1   SBP2  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINB2  PB2   PB1   SBN2  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNB2  SBN2  VNB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLB2   PB2   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

XMSPB3  SBP3  VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPB3  PB3   PB2   SBP3  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINB3  PB3   PB2   SBN3  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNB3  SBN3  VNB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLB3   PB3   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

XMSPB4  SBP4  VPB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=16   L=2    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIPB4  PB4   PB3   SBP4  VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMINB4  PB4   PB3   SBN4  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSNB4  SBN4  VNB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCLB4   PB4   VSS   sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

.ends noriq_vcopair
