* Whole-circuit harness: the analog core, its logic in d_cosim and the interface cells.
* The deck that includes it supplies vdd, iref, rst_n and din_source, whose bits
* change on the clock's rising edges.

.include circuits/dac.sp
.include circuits/dac_audio.sp
.include circuits/wires.sp
.include circuits/tia.sp

* clock: 150 ps edges through 100 Ohm into a kit buffer, first rising edge at clock_start
vclk clk_source 0 pulse(0 {vdd} {clock_start} 0.15n 0.15n 24.85n 50n)
rclk clk_source clk_in 100
xclkbuf clk clk_in vdd 0 sg13g2_buf_2

* din leaves the microcontroller's register 3 ns after the rising edge, so the
* logic never sees it change at the instant it samples
.param din_delay=3n
rdin din_source din 200
cdin din 0 20f

* logic; the input bridge's 0.3 ns stands for the flip-flops' clock-to-output time
alogic_in [clk_in rst_n din cmp] [clk_l rst_l din_l cmp_l] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.3n fall_delay=0.3n)
alogic [clk_l rst_l din_l cmp_l]
+ [done_l cmp_en_l int_rst_l ref2_l ref1_l ref0_l cal5_l cal4_l cal3_l cal2_l
+ cal1_l cal0_l trim29_l trim28_l trim27_l trim26_l trim25_l trim24_l trim23_l trim22_l
+ trim21_l trim20_l trim19_l trim18_l trim17_l trim16_l trim15_l trim14_l trim13_l trim12_l
+ trim11_l trim10_l trim9_l trim8_l trim7_l trim6_l trim5_l trim4_l trim3_l trim2_l
+ trim1_l trim0_l d5_l d4_l d3_l d2_l d1_l d0_l] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dac_logic_cosim.vvp"]

* data, int_rst and cmp_en through kit buffers
afast [d0_l d1_l d2_l d3_l d4_l d5_l int_rst_l cmp_en_l] [d0_b d1_b d2_b d3_b d4_b d5_b int_rst_b cmp_en_b] fast_bridge
.model fast_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
xbuf_d0 d0 d0_b vdd 0 sg13g2_buf_2
xbuf_d1 d1 d1_b vdd 0 sg13g2_buf_2
xbuf_d2 d2 d2_b vdd 0 sg13g2_buf_2
xbuf_d3 d3 d3_b vdd 0 sg13g2_buf_2
xbuf_d4 d4 d4_b vdd 0 sg13g2_buf_2
xbuf_d5 d5 d5_b vdd 0 sg13g2_buf_2
xbuf_int_rst int_rst int_rst_b vdd 0 sg13g2_buf_2
xbuf_cmp_en cmp_en cmp_en_b vdd 0 sg13g2_buf_2

* static lines: a bridge with the flow's slew and a buffer's output resistance
astatic [cal0_l cal1_l cal2_l cal3_l cal4_l cal5_l ref0_l ref1_l ref2_l trim0_l
+ trim1_l trim2_l trim3_l trim4_l trim5_l trim6_l trim7_l trim8_l trim9_l trim10_l
+ trim11_l trim12_l trim13_l trim14_l trim15_l trim16_l trim17_l trim18_l trim19_l trim20_l
+ trim21_l trim22_l trim23_l trim24_l trim25_l trim26_l trim27_l trim28_l trim29_l]
+ [cal0_s cal1_s cal2_s cal3_s cal4_s cal5_s ref0_s ref1_s ref2_s trim0_s
+ trim1_s trim2_s trim3_s trim4_s trim5_s trim6_s trim7_s trim8_s trim9_s trim10_s
+ trim11_s trim12_s trim13_s trim14_s trim15_s trim16_s trim17_s trim18_s trim19_s trim20_s
+ trim21_s trim22_s trim23_s trim24_s trim25_s trim26_s trim27_s trim28_s trim29_s] static_bridge
.model static_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
rcal0 cal0_s cal0 2k
rcal1 cal1_s cal1 2k
rcal2 cal2_s cal2 2k
rcal3 cal3_s cal3 2k
rcal4 cal4_s cal4 2k
rcal5 cal5_s cal5 2k
rref0 ref0_s ref0 2k
rref1 ref1_s ref1 2k
rref2 ref2_s ref2 2k
rtrim0 trim0_s trim0 2k
rtrim1 trim1_s trim1 2k
rtrim2 trim2_s trim2 2k
rtrim3 trim3_s trim3 2k
rtrim4 trim4_s trim4 2k
rtrim5 trim5_s trim5 2k
rtrim6 trim6_s trim6 2k
rtrim7 trim7_s trim7 2k
rtrim8 trim8_s trim8 2k
rtrim9 trim9_s trim9 2k
rtrim10 trim10_s trim10 2k
rtrim11 trim11_s trim11 2k
rtrim12 trim12_s trim12 2k
rtrim13 trim13_s trim13 2k
rtrim14 trim14_s trim14 2k
rtrim15 trim15_s trim15 2k
rtrim16 trim16_s trim16 2k
rtrim17 trim17_s trim17 2k
rtrim18 trim18_s trim18 2k
rtrim19 trim19_s trim19 2k
rtrim20 trim20_s trim20 2k
rtrim21 trim21_s trim21 2k
rtrim22 trim22_s trim22 2k
rtrim23 trim23_s trim23 2k
rtrim24 trim24_s trim24 2k
rtrim25 trim25_s trim25 2k
rtrim26 trim26_s trim26 2k
rtrim27 trim27_s trim27 2k
rtrim28 trim28_s trim28 2k
rtrim29 trim29_s trim29 2k
adone [done_l] [done] static_bridge

* audio mode; wide is a static pin set before reset release
rwide wide 0 2k

xdut vdd 0 iref clk d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5 ref0 ref1 ref2 int_rst cmp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ cmp outp outn wide aoutp aoutn dac_audio

* next stage: the reconstruction stage inside dac_audio, 2 pF on the amplifier's
* outputs, and the pins' load
cloadp outp 0 2p
cloadn outn 0 2p
rpins aoutp aoutn 10k
cpinp aoutp 0 20p
cpinn aoutn 0 20p
