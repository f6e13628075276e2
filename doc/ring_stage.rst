Ring stage record
=================

1 Design
--------

Each ring stage keeps its order (starving PMOS at VDD, inner PMOS, output,
inner NMOS, starving NMOS at VSS), its inner devices and its mirrors. The
starving devices become short and small. The PMOS is W 8 um L 1 um and the
NMOS W 5 um L 1 um, each in two fingers on one drain, and the node capacitor
grows from 1.75 um to 2.3 um on a side. From the 12 uA unit the stages now
carry about 16 uA (PMOS) and 17 uA (NMOS) instead of 13 uA and 7.8 uA. VMID
keeps its replica and resistor network with new weights,
VMID = 0.085 VRT + 0.45 VDD.

The former stage took much of each edge from charge stored on the starving
drains. A W 16 um L 2 um device holds about 250 fF of channel capacitance, and
part of its charge moves with the drain. That is comparable with an output
node of about 20 fF swung by half the supply. Shrinking the channel area from
32 um2 to 8 um2 (PMOS) and from 8 um2 to 5 um2 (NMOS) removes much of that
charge. The frequency then nearly follows I / (5 C VDD), and at fast process
the ring runs 30% faster at 1.62 V than at 1.98 V, close to the 22% ratio of
the supplies, where the former stage doubled.

2 Results
---------

The table below gives the chosen stage on the pair bench without mismatch
(signoff sim, schematic, 2026-12-23, without device bypass), beside the former
stage on the same bench.

=========================  ======  =======  ======  =========================
Figure                     tt      ss       ff      Former stage (tt, ss, ff)
=========================  ======  =======  ======  =========================
Ring A, straight (MHz)     108.53  86.284   100.71  120.61, 81.127, 102.34
Step asymmetry m           0.0017  0.0003   0.0103  0.0242, 0.0059, 0.0506
VMID (V)                   0.897   0.785    1.009   1.027, 0.842, 1.209
Ring offset, rings alone   0.014%  0.0007%  0.003%  0.023%, 0.0002%, 0.012%
=========================  ======  =======  ======  =========================

The sensitivity S = (df/f)/(dI/I), with ring A's load current moved by 1% in
each direction, is 0.96 at tt, against 0.73 for the former stage
(straight-phase copy of the pair bench, 600 ns). The ring supply current,
taken as the change of VDD current when the rings start, is 35 uA a ring at
tt, where the former stage drew 33 uA. The load loops keep a phase margin of
68.7, 71.7 and 72.0 degrees at tt, ss and ff (loop bench, schematic,
2026-12-23), against 65.3 degrees at tt for the former stage, because the
starving gates load VP less.

3 Stage currents
----------------

The starving devices do not copy the unit current at the ratio of their
W/L. The table below gives each device's current with its drain 0.35 V from
its rail, fed from the load and the NMOS diode at 12 uA (operating point,
schematic, 2026-12-23), and the mirror's own sensitivity d ln I / d ln Iunit
at tt.

==================  ==========  ==========  ==========  ===========
Starving device     tt          ss          ff          Sensitivity
==================  ==========  ==========  ==========  ===========
P W 16 L 2 nf 2     13.3 uA     13.1 uA     13.5 uA     0.95
P W 8 L 1 nf 2      16.3 uA     16.1 uA     16.5 uA     0.86
P W 4 L 0.5 nf 2    22.9 uA     21.2 uA     24.8 uA     0.67
N W 4 L 2 nf 2      7.8 uA      6.8 uA      8.5 uA      1.16
N W 5 L 1 nf 2      16.9 uA     15.5 uA     17.9 uA     1.24
N W 1 L 0.5         3.7 uA      2.6 uA      4.6 uA      1.46
==================  ==========  ==========  ==========  ===========

The kit's short NMOS has the higher threshold, so the NMOS starving device at
L 2 um carries only two thirds of its nominal current and at L 0.5 um less
than a third. The earlier trials with a W 1 um L 0.5 um NMOS were set by a
3.7 uA pull-down and ran slowly for that reason, not because of their order
in the stack. A finger of W 3 um at L 1 um falls in a model bin that fails
the kit's parameter check, so that finger width is avoided at that length.

4 Trials
--------

The trials are listed below. Frequencies at tt, ss and ff come from the pair
bench where marked, and otherwise from a straight-phase copy of it (600 ns,
same load and step). dC is the frequency change at tt for 5 fF added on every
SAP node, and I is the ring supply current at tt. Runs 0 to G were measured
against the former VMID, so their m shows only the direction of the error.
Every stage keeps the former order unless stated, and all runs are schematic
runs of 2026-12-23 with device bypass on.

===  ==================================  ====================  ===================  =======  =======  ======
Run  Starving P, N, node capacitor (um)  Frequency (MHz)       m                    S        dC       I (uA)
===  ==================================  ====================  ===================  =======  =======  ======
0    W 16 L 2 nf 2, W 4 L 2 nf 2, 1.75   120, 81, 102 (bench)  0.025, 0.005, 0.053  0.73     +2.0%    33
A    W 8 L 0.5, W 2 L 0.5, 1.75          98, 61, 135           0.18, 0.15, 0.27     1.26     +0.4%    29
B    W 6 L 0.5, W 1.5 L 0.5, none        121, 81, 155          0.19, 0.15, 0.35     0.91     +0.7%    27
C    W 12 L 1 nf 2, W 7 L 1, none        654 at tt             0.46                 not run  not run  108
D    W 4 L 0.5, W 6 L 1, none            295, 255, 245         0.50, 0.30, 0.64     not run  not run  58
E    W 4 L 0.5, W 6 L 1, 1.75            165 at tt             0.46                 not run  not run  45
F1   W 4 L 0.5, W 5 L 1, 1.75            146, 112, 146         0.35, 0.20, 0.44     0.82     +5.2%    41
F2   W 8 L 1, W 5 L 1, 1.75              141, 115, 121         0.38, 0.16, 0.54     0.99     +8.5%    40
G    as F1, starving next to the output  60 at tt              0.22                 0.51     -2.5%    22
H2   W 4 L 0.5 nf 2, W 5 L 1 nf 2, 2.2   120, 91, 126 (bench)  0.023, 0.010, 0.021  0.80     +3.5%    37
H4   as H2, 2.35                         112, 84, 119 (bench)  0.020, 0.007, 0.019  0.86     +3.2%    37
H5   W 8 L 1 nf 2, W 5 L 1 nf 2, 2.3     108, 87, 100 (bench)  0.001, 0.002, 0.009  0.96     +6.0%    35
===  ==================================  ====================  ===================  =======  =======  ======

Runs C, D and E, with a larger NMOS at L 1 um or no node capacitor, ran far
above the window and were not pursued. H2 and H4 use VMID = 0.19 VRT + 0.39
VDD, fitted to H2, and H5 uses its own fit. Each fit takes the zero of m found
by shifting the threshold of the pair-bench waveforms in steps of 20 mV (H2)
or 5 mV (H5) at each corner. Run 0 in the straight-phase copy gave 109 MHz at
tt against 120 MHz in the full pair bench over the same window, while H2
agreed within 1.5% and H5 within 4%, so the frequency of a stage that stores
much charge also depends on the step history of the run.

5 Offset
--------

The stage trades matching for speed in the starving devices. The table below
gives the VCO pair's own offset sigma (ring_offset_pct) over the same 10 dies
at tt (pair bench, schematic, 2026-12-23, device bypass on).

=============  ============================  ===========
Stage          Starving channel area, P, N   Offset sigma
=============  ============================  ===========
Former         32 um2, 8 um2                 1.09%
H2             2 um2, 5 um2                  1.34%
H5             8 um2, 5 um2                  1.17%
=============  ============================  ===========

The PMOS of H5 keeps a quarter of the former channel area and costs about
0.1 point of the sigma, within the 1.2% row on these dies, while the PMOS of
H2 at one sixteenth of the area costs 0.25 point. The 40-die figures come from
the sign-off run and stand in the VCO pair offset sizing record.

6 Remaining charge
------------------

The stage is not yet free of stored charge. Saved waveforms of H2 at tt show
the inner devices acting as source followers while their input ramps, so SAP
falls by 0.5 V and SAN rises by 0.7 V during an edge and the charge of those
nodes still reaches the output. 5 fF on every SAP node raises the frequency of
H5 by 6.0%, 3.3% and 5.8% at tt, ss and ff, and 5 fF on every SAN node by 5.8%
at tt (straight-phase copy). Because the drains are now small, the doubled
drain capacitance of the extracted core is expected to add about 2 fF a node,
and 2 fF on every SAP and SAN node moved H5 by 4.4% at ff. A stage that steers
its starving current into a dump branch while the output rests would hold both
nodes still, at about five times the ring current, and was not tried.

7 Frequency at low supply
-------------------------

At ff, 85 C and 1.62 V the former stage ran at 197 MHz, H4 at 141 MHz and H5
at 125 MHz with m = 0.072 (straight-phase copy, schematic, 2026-12-23). The
straight-phase copy reads H5 about 4% below the pair bench, so that point lies
just above the 125 MHz window. A current-set ring rises by about the supply
ratio there, so the corner-crossing runs must allow for it.
