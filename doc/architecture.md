# Leybal architecture, as built

## 1. Design

Leybal is a class-A driver in two stages. A common-emitter pre-driver with shunt feedback drives an
array of eight npn13G2 cells on a 1.2 V collector rail, and a low-pass match takes the collectors'
swing into 50 ohm. Each cell has its own split ballast: the DC ballast is the cell's rsil emitter
resistor, which its own MIM capacitance shorts at 2.45 GHz, and the base is fed DC through a small
rppd from its own bias line and RF through its own MIM. The cells share current evenly because of
R_E, and the RF path sees neither R_E's degeneration nor the bias shift of a large base ballast.

A replica loop on the 3.3 V IO rail sets the shared bias line vb, so that the cells' quiescent
current holds as beta moves. A test block senses the array's current in a resistor in the collector
rail and checks every cell in turn against a window set from a replica copy. A sequencer in
SystemVerilog runs the test and shifts out an 8-bit pass word.

This document records the circuits as they stand. The plan is "Leybal architecture"; where the
circuits differ from its section "Blocks and ports", the change and its reason are in section 5.
Figures come from the run named in "Leybal 2.45 GHz power-amplifier driver, datasheet",
section 5, unless a hand run is named.

## 2. Blocks and ports

Each block is one file under cells/, and the table below gives its ports in order.

| block        | ports (order)                                                                 | content |
|--------------|-------------------------------------------------------------------------------|---------|
| coil         | a b (param l)                                                                 | L, R_dc 0.1 ohm/nH in series, R_p = 10 x omega x L in parallel, for Q 10 at 2.45 GHz; outside the drawn core |
| pa_array     | col drv b0..b7 gnd                                                            | the drawn core: eight cells of two self-contained split-ballast halves, array feedback (section 4.2) |
| predriver    | in out ipd vcc en gnd                                                         | CE npn13G2 Nx 8 with series and shunt feedback, bias mirrored 8:1 from ipd (section 4.1) |
| bias_ota     | inp inn out pbias vddio dvdd ena gnd                                          | two-stage Miller OTA on sg13_hv devices, PMOS input pair, 300 uA output source (section 4.3) |
| replica_bias | vb vbr ipd iwin vcc vddio dvdd en gnd                                         | reference with start-up, replica of four Nx 1 units, bias_ota, C_VB, enable and clamps; ipd 1.0 mA, iwin 0.42 mA (section 4.3) |
| test_block   | vcc vcc_pa vb b0..b7 en0..en7 tm iwin strobe vddio dvdd win_hi win_lo gnd     | R_S and its bypass, cell switches and base holds, window taps, latched comparators (section 4.4) |
| leybal       | rfin rfout vcc vddio dvdd en tm strobe en0..en7 win_hi win_lo gnd             | the blocks above, C_IN, coils, match, decoupling, logic buffers (section 4.5) |
| seq          | clk rst_n start win_hi win_lo tm strobe en[7:0] sdo done                      | test sequencer (rtl/seq.sv), co-simulated in ngspice through d_cosim with Icarus |

Logic pins are 1.2 V CMOS on dvdd. Each passes two kit inverters (sg13g2_inv_1, then
sg13g2_inv_2) on its way in or out, so the blocks see the pin's own sense.

## 3. Operation and modes

The driver has three modes, set by en and tm.

| mode    | en | tm | state |
|---------|----|----|-------|
| off     | 0  | x  | reference, OTA and vb off; cell bases held low; only leakage flows |
| mission | 1  | 0  | R_S bypassed; every bk on vb whatever en0..en7 hold; 3.36 mA a cell at tt |
| test    | 1  | 1  | bypass open; the cell whose en_k is high sits on vb, the others have bk grounded; no RF |

The loop is held off, with vb low, until vcc is good (en AND vcc, read on dvdd). In test mode the
sequencer enables one cell at a time, waits a counted settle time, strobes the latched comparators
twice, and sets bit k when both samples show cell k inside the window. Outside a test it holds
en = 8'hFF.

## 4. Blocks in detail

### 4.1 Pre-driver

The pre-driver is a broadband feedback stage of modest gain, because the array after it has gain
to spare and the whole driver must keep mu above 1 from 10 MHz to 20 GHz. Its 6.8 ohm emitter
resistor is left unbypassed, R_F (95 ohm rppd through a 1.95 pF DC block) sets the input near
50 ohm, and R_PD (37 ohm, an rppd of 5.4 by 0.5 um) across the load coil takes the interstage Q
down. The load coil L_PD (2 nH, in the top) resonates the array's input at 2.45 GHz. It is fed
from vcc through R_PF (1 ohm rsil, in the top), which lowers the interstage's Q below the band:
with vcc held stiff at its pin and L_PD's cold end on vcc, mu fell to 0.97 at 0.74 GHz at
fast_hot, -20 C (design review E4). Every
resistor and MIM capacitor of the cells is inside its PCell's limits (tools/kit_sizes.py, run by
the tests).

Q1 runs at 8 mA. Its mirror diode QD is a 1:8 copy (Nx 1 against Nx 8, and emitter and base
resistors of eight of Q1's units in series), fed 1.0 mA from ipd, so both base currents drop the
same voltage in their feeds and Q1 carries 8.1 to 8.4 times ipd over the corners and
temperatures. The feed reaches the mirror through R_IN (rppd, 1.5 kohm), which bounds what the
reference's PMOS mirror can push into QD while an operating point is being sought, so ipd sits near
2.5 V. With 5 mA the
stage compressed 0.3 dB at 6 dBm out at slow_cold, 85 C (Leybal design failures, entry 26).

### 4.2 Output array

pa_array is the output core: eight cells in parallel between the collector bus col and the drive
line drv, each cell two self-contained halves a and b. A half is one npn13G2 of Nx 4 with its own
split ballast: R_E, an rsil (w 2.2 um, l 20.71 um, 69.4 ohm), shorted at RF by its own C_E, one
cap_cmim of 65.8 um square (6.5 pF, 10 ohm at 2.45 GHz). No RF emitter current crosses the array,
and a device that runs hotter than its partner meets its own ballast rather than sharing one.
R_E is 2.2 um wide so that its contacts stay under the kit's 1 mA/um at a half's 2.0 mA under
drive (Leybal design failures, entry 77). A cell carries 3.36 mA at quiescence (tt, 27 C, the testmode bench's mission point). The base takes
DC through the half's R_B (rppd w 1 um, l 7.47 um, 2 kohm, so 1 kohm a cell) from the cell's own
bias line bk; R_B is kept low so that BVcer holds at the collector peak and the base current keeps
its sign. RF comes from drv through the half's C_F (cap_cmim 25.5 um square, 0.97 pF) and R_G
(rppd w 1.35 um, l 0.5 um, 147 ohm, the PCell's least length): the cell's two halves make the
1.94 pF and 74 ohm of the plan. R_G makes the input resistance positive near 2.45 GHz, where the
emitters' capacitance and the cells' C_bc would make it negative, at a cost of about 2 dB of
excess gain. Shunt feedback from col to drv, R_FB with C_FB (500 ohm and 4.3 pF, drawn as two
halves of 1 kohm and 2.15 pF, one in each row), brings the in-band gain to the plan's and keeps mu
above 1 from 10 MHz to 20 GHz. gnd is every half's emitter return and the substrate.

Each cell holds two devices because the kit draws an npn13G2's area mismatch once an instance,
10 % whatever its Nx, and a cell's current moves 2.37 % for 10 % of area (the draw scales r_e
too). One Nx 8 device a cell gave 5.08 % worst in the mismatch row's 30 samples. Two Nx 4 devices,
each under its own R_E, average two draws at the same emitter area, current density and headroom.

The array is drawn by layout/pa_array.py, which places the kit's PCells one at a time with
KLayout's Python module. The sixteen halves stand in two rows of eight half-columns at a 70 um
pitch on either side of the collector bus. Row A holds half a of cells 0 to 7 from left to right;
row B is row A turned by 180 degrees about the array's centre and holds the b halves, so the two
halves of every cell sit at points mirrored through the centre, and every cell's centroid is the
array's. The feedback halves stand in a 44 um column at the middle of each row, and each row ends
in a dummy npn13G2 of Nx 4 at both ends, every terminal on its own tie ring. From the collector
bus outward, a half-column holds the collector riser (a via stack from the collector bar, its full
7.4 um, up to the bus on TopMetal2); the npn13G2, mirrored so that its collector bar faces the
bus; beside it C_F, R_G and R_B on the one side and R_E on the other; then C_E, whose top plate
takes the emitter through a stack over the device, and whose bottom plate reaches the ground rail
on TopMetal1 through TopVia1 along its whole width. R_E's ground end goes up to the ground plane
by its own stack. Each npn13G2's tie ring is contacted on both sides (18 contacts each) and strapped
in Metal1 to its row's substrate rail beside the collector bus, which joins the grounded ring of
Metal1 and ptap1 around the array. The ground plane (TopMetal2, in four bands over each row's
C_Es, as the kit allows no slit over MIM) and two ground verticals at the ends join the rows'
ground to one gnd port, at the middle of row A's edge. A grounded TopMetal2 shield runs between the
collector bus and each row's drive bus, and the two drive buses are joined by a trunk of
TopMetal1 under the collector bus. Along each row, TopMetal2 keeps 5 um between the collector bus
(18 um wide), the shield (2 um), the drive bus (12 um) and the ground plane's bands (17 to
21.5 um), as the kit requires beside a line wider than 5 um over a run of more than 50 um
(SG13G2 Layout Rules, section 5.25, TM2.bR). col and drv are labelled at the centre of their
buses, and b0 to b7 on their tracks, which run on Metal3 under the collector bus and join each
cell's two R_B. Every port is labelled on metal in the top cell. The drawing is 740 um by 252 um
(0.186 mm2, aspect ratio 2.94), as the script prints it.

The benches simulate the extracted array (capacitance only, signoff's extraction). The layout
script labels each half's emitter, base and feed nets and the feedback nodes with the schematic's
names, in text only, so that the extraction keeps them; layout/name_devices.py then names each
npn13G2 XQka or XQkb from its base and emitter nets and leaves out the shorted dummies, which LVS
drops too. leybal signs off on that copy (`extracted`), which signoff still matches against the
schematic.

The picture below is generated by `make layout-plot` (layout/plot_pa_array.py) from the drawn GDS:
row A above the collector bus, row B below it, the feedback columns in the middle.

![the drawn array](plots/pa_array.png)

### 4.3 Replica bias

The bias block sets the array's quiescent current from a current reference on the 3.3 V IO rail
and a replica loop. A PTAT core makes I_P, the Delta-Vbe of four npn13G2 Nx 1 diodes (QA) against
32 (QB) over R1 (rppd, 2.7 kohm), about 20 uA at tt, 27 C. NA and NB (hv NMOS 40u/4u) hold ea and eb
equal, and the PMOS pair PA and PB makes the two branch currents equal. A separate CTAT branch
copies na onto ec through NC at NA's current density, so that ec is QA's Vbe and R2 (rppd,
17.8 kohm) carries I_C, about 40 uA. The CTAT current follows the core and is not part of its loop,
so the core has only two states: zero, which the start-up leaves, and the working point. Below the
working point its loop gain is that of a Delta-Vbe pair, about 2, far above any mirror error. MPSU
lifts su while the core is off, MS then pulls pb down, and MNSU lets go when na rises.

V_REF is 2 (I_P + I_C) in R_REF, an rsil of 0.95 kohm, about 116 mV at tt. The replica is four
npn13G2 Nx 1 units at an eighth of a cell's current, each with eight of a cell's R_E units in
series and eight of its R_B. bias_ota drives vb until the mean of the four replica emitters (through
2 kohm each) equals V_REF. Each unit then carries 0.42 mA and each cell 3.36 mA at tt. R_REF and R_E
are both rsil, so the array current follows I_P + I_C, whose PTAT and CTAT parts are weighted so
that it moves by 3.6 % from -20 to 85 C at tt. ipd is 16 (I_P + I_C), about 1.0 mA, and iwin is the
collector of a fifth replica unit on vb, which sinks the test block's window current.

The array current at the corners is given below, from the wake bench on the schematic before the
array was drawn (`signoff sim signoff/leybal.toml loop wake -j 2`, branch of the bias repair).

| corner    | -20 C    | 27 C     | 85 C     |
|-----------|----------|----------|----------|
| tt        | 26.49 mA | 26.92 mA | 27.44 mA |
| slow_cold | 24.20 mA |          | 25.04 mA |
| fast_hot  | 29.17 mA |          | 30.27 mA |

bias_ota is a two-stage Miller OTA on the IO rail. Its inputs sit near 0.12 V, so the input pair is
hv PMOS (each in its own n-well, bulk on the tail) into an NMOS mirror. The second stage is an NMOS
common source M5 with a PMOS source M6 of about 300 uA, four times the array's worst base current
(design review R7). The pair and the mirror are 40u/4u devices in weak inversion, so that their gm
are alike and neither magnifies the other's offset. C_C is 4 pF with 1 kohm in series. The tail, M6
and the vb clamp take their currents from pb, so every current of the OTA is off when pb is pulled
to vddio.

Enable is en AND vcc on dvdd (the NAND reads vcc as a logic input), shifted to vddio as ena (high
for on) and dis (high for off). The shift is ratioed, not a latch: MN1 pulls x1 down against a
weak, long PMOS (1.0 to 2.6 uA while on), so x1 follows the enable alone and holds the bias off
while dvdd is down, and an operating point meets no fold there. While the block is off, pb and pc
are pulled to vddio and na to ground, the OTA's Miller node is clamped to dvdd so that M5 holds vb low, and MNVB grounds vb. A
PMOS clamp, which starts to conduct at about 1.1 V, holds vb against wind-up. While the IO rail is down, the test block's
base switches are all off and every base line would float, so the test block holds each bk low with
an lv NMOS whose gate follows vcc through a 300 kohm rhigh. An hv NMOS gated by vddio releases the
hold once the IO rail is up, so the hold needs no supply but vcc, whose ramp is what pumped the
bases through C_F.

### 4.4 Test block

In test mode the bypass switch opens, so the array's current flows through R_S (50 ohm rsil,
vcc to vcc_pa). One healthy cell at 3.36 mA drops 168 mV there. iwin sinks one eighth of a cell's
current (a replica copy unit) through a chain of the same rsil unit as R_S, six units to tap_lo
and four more to iwin, so the window edges sit at 0.75 and 1.25 times one cell's drop under vcc
and follow R_S over process and temperature. win_lo is 1 when vcc_pa is under tap_lo (the cell's
current above the low edge), and win_hi is 1 when vcc_pa is under iwin (above the high edge).

Each comparator is a PMOS-input preamplifier with a cross-coupled load (ratio 1.03, about
+-2.4 mV of hysteresis, 1.4 % of one cell's drop), shifted to dvdd and latched by a kit flip-flop
on the rising edge of strobe (design review R9). With tm low the comparators draw no bias and their
flip-flops are held reset.

The bypass is a 12 mm hv NMOS with its gate at vddio, which drops 8.6 mV at 27 mA at ss, 85 C (hand
run of the block alone). Each cell's on switch (hv NMOS, 40 um) has 50 to 80 ohm, small against
R_B. A weak off switch grounds bk, which limits the current drawn from vb at a switch-over.

### 4.5 Top and match

L_C (5 nH), L_S (1.2 nH) and C_SH (0.6 pF) present about 32 ohm at the collectors at 2.45 GHz, so
6 dBm is about 0.5 V of swing there. C_OUT (8 pF) blocks DC from the load (design review R2).
R_BL (1 kohm at rfout) keeps |S22| under 1 where the match is purely reactive (10 MHz, 20 GHz), at a
cost of 0.2 dB. The choke's DC resistance (0.5 ohm) drops 13 mV at 26.9 mA. vcc_pa is decoupled
by four 7.35 pF MIMs (2.2 ohm at 2.45 GHz).

The driver is stable with its rails held stiff at the pins or fed through a resistance of up to
0.1 ohm. It is not stable with an inductance in series with vcc (a 1 nH bond wire, or 0.1 nH),
because the array's return current through the vcc pin then moves the cold ends of L_PD and R_PD,
closing a loop near 1.4 GHz where the driver's gain peaks. The integrator must hold vcc stiff at
the pin; the datasheet, section 3, gives the supply sweep.

## 5. Changes from the plan, with their reasons

- **replica_bias has a port vbr**, the replica units' base feed, which the top joins to vb. The
  loop bench breaks the loop there to measure the loop gain by two injections. With vb and the
  replica's bases on one node inside the block, no bench could open the loop without a switch or
  parameter in the product.
- **test_block has a port dvdd**, because its comparators' outputs are shifted to the 1.2 V logic
  rail inside the block.
- **bias_ota's enable is a 3.3 V ena and it takes its bias (pbias) from the reference**. It lives
  inside replica_bias only, which makes both from en and vcc-good.
- **The pre-driver's load coil L_PD is in the top**, so that predriver, a leaf cell, holds no coil
  block. Its damping resistor R_PD is inside predriver.
- **pa_array has R_G in each cell's RF feed and the shunt feedback R_FB**, and **the pre-driver's
  emitter is not bypassed**. The plan's circuit had 30 to 40 dB of gain and mu below 1 (Leybal
  design failures, entries 1 to 3). The split ballast itself is as planned.
- **The output match is low-pass** (series L_S, shunt C_SH) with C_OUT as its DC block, and a
  1 kohm R_BL at rfout (entries 2, 4 and 5).
- **The cells run at 3.36 mA and the pre-driver at 8 mA** (plan: 3.2 mA and 6 mA), for compression
  at slow_cold, 85 C (entry 26). Quiescent power at tt is 49 mW against the plan's 42 mW.

## 6. Benches

Every bench drives the whole driver, with the output array as extracted, through a real source
impedance into its next stage's load. The mission benches include benches/mission.inc. Their rails
come from sources scaled by one ramp source held at 1 V, which raises vcc, dvdd and the logic inputs
over its first half and the IO rail over its second. Where Newton and gmin stepping miss an
operating point, ngspice's source stepping then raises the bias with its enable already on.
Newton starts from benches/start.inc, the typical point at 27, -20 or 85 C, which each bench picks
by its own temperature before its first analysis; a nodeset only sets where Newton starts, and each
bench still solves its own corner. benches/make_start.py (`make start`) generates it: ngspice at
typical on mission.inc without its start cards, first at 27 C from the committed point with the
bias core's nodes set anew from fixed seeds, then at -20 and 85 C from the new 27 C point, keeping
every node of the driver (a node that the extracted array lacks keeps a plain 27 C card).
benches/start_loop.inc holds the same point for the loop bench under its own instance names. From
ngspice's all-zero start the self-heating HBTs gave NaN (Leybal design failures, entry 11), and
from the 27 C point alone the -20 C points needed source stepping, which missed with KLU (entry
58).
ngspice's transient fallback is taken away in both configurations, so an operating point that the
DC methods miss fails its run.

The RF benches run in two passes of one transient each. rf_p1db first steps the drive through
21-period plateaus 2 dB apart, which only place P1dB. The second pass holds the small-signal level,
then a level 0.4 dB under that estimate for 400 periods and one 0.4 dB over it for 100, and P1dB is
taken between the two. rf_6dbm places its pair from an AC analysis, at the drive that gives 6 dBm at
the small-signal gain, held 300 periods, and 1.2 dB above it, held 100. Each figure is read over the
last 20 periods of its plateau, with the output scaled by the known EMF over the measured one. The
last three 20-period windows of each plateau used must agree within 0.003 dB of gain and 0.1 % of
each cell's mean current, or the bench fails. The array current settles with a time constant of
110 to 170 periods after a drive step (the bias loop).

The wake bench starts the driver from discharged supplies in four transients: the supplies
together and then en; the IO rail first and a fast vcc step; en high before the IO rail; en tied to
dvdd with dvdd last. The wake_order bench runs the last two alone (both include benches/wake.inc),
for the rows over mismatch samples, which read nothing else. meas/wake_post.py reads the array
current iarr (the sum of the eight cells' collector currents) and prints settle_us (from en's 50 %
point until iarr stays within 2 % of its final value), iq_ma and iq_err_pct (the final current
and its distance from 26.9 mA), pq_mw (the power from the three rails over the main record's last
0.5 us), ipd_ma, rfout_dc_ua, peak_ratio (the highest iarr of runs a, b and c over the main run's
settled current, each run ending within 2 % of it), late_settle_us (runs b and c, from the last
supply at 95 % until iarr stays within 2 % of its own final value), late_err_pct (their final
current's distance from 26.9 mA) and off_pct (the highest iarr while en is low, or in run b while
the IO rail is under a third, over 26.9 mA).

The RF and testmode transients run at a relative tolerance of 1e-3, the simulator's default; the
other benches keep the configuration's 1e-4.

The plain_op bench (meas/plain_op.py) checks that the driver needs none of this. It solves the
top subcircuit in an integrator's plain deck, with ideal rails at their values, the logic pins
pulled to their levels through 1 kohm, 50 ohm at both RF ports and no start point, and then the
mission benches' operating point at the same condition in a second ngspice run. It prints the
array current of each and the plain deck's distance from the mission figure, iq_dist_pct, and
fails where either operating point fails.

The nodeset bench solves the driver twice. The cold start has no nodeset. It sweeps the ramp source
from 0 to 1 in 0.25 % steps, each point from the last. The hot start sets every cell's base high,
its emitter at 0.3 V and its junctions 60 K warm, on the typical point.

The testmode bench (meas/testmode_run.py) runs the sequencer (rtl/seq.sv) in ngspice through
d_cosim, from discharged supplies. It runs three decks: healthy, cell 2's R_E shorted and cell 5's
R_E doubled, each defect an edit of a copy of the netlist. The sequencer's clock is a digital
source at 10 MHz, with an analog copy that only decodes the word. Each logic drive reaches the
driver's pins through 1 kohm. The bench prints the three words decoded from sdo, and the least cell
current in mission after reset and after done (mission_ic_min_ma). The case file of the
testmode_edge bench sets one cell at a window edge and runs the sequence twice.

The margins run (`make testmode-margins`, outside CI) repeats the sequence over mismatch samples
healthy, with every cell's R_E shorted and with every cell's R_E doubled on the same draws. Each
edit is a plain element at the end of the deck, which takes no mismatch draw. It then finds each
comparator's trip points on the same draws, and prints each cell's margin against them
(tools/margins_table.py).

The model bench (meas/model_run.py) runs the blocks at its corner (the operating points, the kit's
devices, the wake-up and the test-mode rail, and rf_p1db's two passes with the array's input
written), fits the model's parameters to them, sweeps the model in Icarus and prints
p1db_delta_db, |model P1dB - transistor P1dB|, with both figures.
