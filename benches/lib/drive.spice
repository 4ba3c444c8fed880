* ============================================================================
* drive.spice    Host-side sources of the Rudek benches
* ============================================================================

* ----------------------------------------------------------------------------
* Logic pin: 1 kOhm source into a kit buffer, as the logic would drive it
* ----------------------------------------------------------------------------
* powered from the chip supply, as the search logic's own buffers are
.subckt drive in out vdd vss
rsource  in   mid   1k
xbuffer  out  mid   vdd vss  sg13g2_buf_1
.ends drive

* Start value of the outputs and the idle flying plates, near the outputs' common mode
.param vcm=0.375

* ----------------------------------------------------------------------------
* Static trim code and mode pins
* ----------------------------------------------------------------------------
.subckt host_code vdd vss t0 t1 t2 t3 t4 half cal en params: code=16 halfon=0 calon=0 enon=0
vb0  b0  0  {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vb1  b1  0  {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vb2  b2  0  {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vb3  b3  0  {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vb4  b4  0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vbh  bh  0  {vdd * halfon}
vbc  bc  0  {vdd * calon}
vbe  be  0  {vdd * enon}
xd0  b0  t0    vdd vss  drive
xd1  b1  t1    vdd vss  drive
xd2  b2  t2    vdd vss  drive
xd3  b3  t3    vdd vss  drive
xd4  b4  t4    vdd vss  drive
xdh  bh  half  vdd vss  drive
xdc  bc  cal   vdd vss  drive
xde  be  en    vdd vss  drive
.ends host_code

* ----------------------------------------------------------------------------
* Bath reference and electrodes, differential step vin at tstep
* ----------------------------------------------------------------------------
* refhost is the host's own reference source, ahead of its 1 kOhm, from which the
* host also drives RAMP
.subckt host_bath vref elp eln refhost params: vin=0 tstep=1 tramp=0
vref  refhost  0     pwl(0 {tramp > 0 ? 0 : 0.3} {tramp + 1n} 0.3)
rref  refhost  vref  1k
cref  vref    0     100n
velp  elpsrc  vref  pwl(0 0 {tstep} 0 {tstep + 5n} {vin / 2})
veln  elnsrc  vref  pwl(0 0 {tstep} 0 {tstep + 5n} {-vin / 2})
relp  elpsrc  elp   20k
reln  elnsrc  eln   20k
.ends host_bath

* ----------------------------------------------------------------------------
* MCU core rail: regulator output, its decoupling capacitor and the chip's leads
* ----------------------------------------------------------------------------
* rlead=1 is a bare rail, on which every switching edge bounces VSS
.subckt host_rail supply vdd vss params: rlead=0.1
rreg   supply  dec   1
cdec   dec     0     100n
rvdd   dec     vdd   {rlead}
rvss   vss     0     {rlead}
.ends host_rail

* ----------------------------------------------------------------------------
* Host clock, 250 kHz through 1 kOhm with 5 ns edges, and the pair select lines
* ----------------------------------------------------------------------------
* The select lines move as the search logic moves them: sel2 after each rising clock
* edge and sel1 copying it after the falling edge, through kit buffers. tlag keeps each
* edge clear of the phase that it steers at every corner.
.subckt host_clock vdd vss clk sel1 sel2 params: tclk=0.3003u tlag=20n
vclk   clksrc   0    pulse(0 {vdd} {tclk} 5n 5n 1.995u 4u)
rclk   clksrc   clk  1k
vsel2  sel2src  0    pulse({vdd} 0 {tclk + 4u + tlag} 0.2n 0.2n 3.9998u 8u)
vsel1  sel1src  0    pulse({vdd} 0 {tclk + 6u + tlag} 0.2n 0.2n 3.9998u 8u)
xbuf2  sel2  sel2src  vdd vss  sg13g2_buf_2
xbuf1  sel1  sel1src  vdd vss  sg13g2_buf_2
.ends host_clock

* ----------------------------------------------------------------------------
* Filter pair select from the search logic's own flops, co-simulated
* ----------------------------------------------------------------------------
* both edges of fclk must meet RST_N low, so that both flops start known
.subckt host_logic_select vdd vss fclk sel1 sel2 params: trst=3u
vreset  rstsrc  0      pwl(0 0 {trst} 0 {trst + 5n} {vdd})
rreset  rstsrc  rst_n  1k
xlogic  vdd vss fclk rst_n sel1 sel2  rudek_select
.ends host_logic_select

* ----------------------------------------------------------------------------
* Trim bias for block benches: code 16, OTA pair stand-in, iota diode
* ----------------------------------------------------------------------------
* The pair's sources have a port of their own, so that a bench can measure the tail.
.subckt trim_bias vdd vss itail pairtail icomp
xbit4   t4      vdd       vdd  vss  sg13g2_buf_1
xtrim   vdd vss vss vss vss vss t4 vss itail iota icomp  rudek_trim
vref    refsrc  0         0.3
rref    refsrc  vref      1k
xpairp  vss     vref      pairtail  vdd  sg13_lv_pmos  w=40u  l=1u  ng=4  m=1
xpairn  vss     vref      pairtail  vdd  sg13_lv_pmos  w=40u  l=1u  ng=4  m=1
xiota   iota    iota      vss       vss  sg13_lv_nmos  w=2u   l=4u  ng=1  m=1
.ends trim_bias

* ----------------------------------------------------------------------------
* Filter output F for block benches: C3 and its return, tau 27 us as at tt
* ----------------------------------------------------------------------------
* C3 as in rudek_scf (0.70 pF to VREF, here to the level), and a return of 38.6 MOhm
* of rhigh that gives the filter's time constant at tt, so a charge that the comparator
* puts on F moves it as much and stays as long as behind the real filter.
.subckt filter_output f vss params: vf=0.45
vlevel   level   0     {vf}
xreturn  level   f     vss  rhigh     w=0.5e-6   l=13055e-6  m=1 b=0
xhold    f       level      cap_cmim  w=21.55e-6 l=21.55e-6  m=1
.ends filter_output
