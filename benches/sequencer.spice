* Sequencer co-simulation driver

.subckt sequencer_bench vddd vss rst_n gain_low rst gain sr ss valid az tr cap int
+ params: n_int=20 n_settle_high=40 n_settle_low=4

* Generate the 1 MHz clock, first rising edge at 0.5 us
vclk clk vss pulse(0 {vddd} 499n 2n 2n 498n 1u)

* Set the frame counts, MSB first
vni7 ni7 vss {vddd*(floor(n_int/128)-2*floor(n_int/256))}
vni6 ni6 vss {vddd*(floor(n_int/64)-2*floor(n_int/128))}
vni5 ni5 vss {vddd*(floor(n_int/32)-2*floor(n_int/64))}
vni4 ni4 vss {vddd*(floor(n_int/16)-2*floor(n_int/32))}
vni3 ni3 vss {vddd*(floor(n_int/8)-2*floor(n_int/16))}
vni2 ni2 vss {vddd*(floor(n_int/4)-2*floor(n_int/8))}
vni1 ni1 vss {vddd*(floor(n_int/2)-2*floor(n_int/4))}
vni0 ni0 vss {vddd*(floor(n_int/1)-2*floor(n_int/2))}
vnh7 nh7 vss {vddd*(floor(n_settle_high/128)-2*floor(n_settle_high/256))}
vnh6 nh6 vss {vddd*(floor(n_settle_high/64)-2*floor(n_settle_high/128))}
vnh5 nh5 vss {vddd*(floor(n_settle_high/32)-2*floor(n_settle_high/64))}
vnh4 nh4 vss {vddd*(floor(n_settle_high/16)-2*floor(n_settle_high/32))}
vnh3 nh3 vss {vddd*(floor(n_settle_high/8)-2*floor(n_settle_high/16))}
vnh2 nh2 vss {vddd*(floor(n_settle_high/4)-2*floor(n_settle_high/8))}
vnh1 nh1 vss {vddd*(floor(n_settle_high/2)-2*floor(n_settle_high/4))}
vnh0 nh0 vss {vddd*(floor(n_settle_high/1)-2*floor(n_settle_high/2))}
vnl7 nl7 vss {vddd*(floor(n_settle_low/128)-2*floor(n_settle_low/256))}
vnl6 nl6 vss {vddd*(floor(n_settle_low/64)-2*floor(n_settle_low/128))}
vnl5 nl5 vss {vddd*(floor(n_settle_low/32)-2*floor(n_settle_low/64))}
vnl4 nl4 vss {vddd*(floor(n_settle_low/16)-2*floor(n_settle_low/32))}
vnl3 nl3 vss {vddd*(floor(n_settle_low/8)-2*floor(n_settle_low/16))}
vnl2 nl2 vss {vddd*(floor(n_settle_low/4)-2*floor(n_settle_low/8))}
vnl1 nl1 vss {vddd*(floor(n_settle_low/2)-2*floor(n_settle_low/4))}
vnl0 nl0 vss {vddd*(floor(n_settle_low/1)-2*floor(n_settle_low/2))}

* Convert the inputs to digital
ain [clk rst_n gain_low ni7 ni6 ni5 ni4 ni3 ni2 ni1 ni0 nh7 nh6 nh5 nh4 nh3 nh2 nh1 nh0 nl7 nl6 nl5 nl4 nl3 nl2 nl1 nl0]
+ [clk_d rst_n_d gain_low_d ni7_d ni6_d ni5_d ni4_d ni3_d ni2_d ni1_d ni0_d nh7_d nh6_d nh5_d nh4_d nh3_d nh2_d nh1_d nh0_d nl7_d nl6_d nl5_d nl4_d nl3_d nl2_d nl1_d nl0_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* Run the sequencer RTL in Icarus
aseq [clk_d rst_n_d gain_low_d ni7_d ni6_d ni5_d ni4_d ni3_d ni2_d ni1_d ni0_d nh7_d nh6_d nh5_d nh4_d nh3_d nh2_d nh1_d nh0_d nl7_d nl6_d nl5_d nl4_d nl3_d nl2_d nl1_d nl0_d]
+ [rst_d gain_d sr_d ss_d valid_d az_d tr_d cap_d int_d] seq_rtl
.model seq_rtl d_cosim delay=1n simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* Hold the reset state for the first 20 ns, because the co-simulated outputs
* read zero at the operating point and would open every switch there.
vhold hold vss pwl(0 {vddd} 20n {vddd} 22n 0)
ahold [hold] [hold_d] seq_in
ahold_rst [rst_d hold_d] rst_h seq_hold_or
ahold_gain [gain_d hold_d] gain_h seq_hold_or
ahold_sr [sr_d hold_d] sr_h seq_hold_or
ahold_ss [ss_d hold_d] ss_h seq_hold_or
ahold_valid [valid_d ~hold_d] valid_h seq_hold_and
ahold_az [az_d hold_d] az_h seq_hold_or
ahold_tr [tr_d ~hold_d] tr_h seq_hold_and
ahold_cap [cap_d hold_d] cap_h seq_hold_or
ahold_int [int_d ~hold_d] int_h seq_hold_and
.model seq_hold_or d_or rise_delay=100p fall_delay=100p
.model seq_hold_and d_and rise_delay=100p fall_delay=100p

* Drive each output through a kit buffer on vddd
aout [rst_h gain_h sr_h ss_h valid_h az_h tr_h cap_h int_h] [rst_a gain_a sr_a ss_a valid_a az_a tr_a cap_a int_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n input_load=1f
xbuf_rst rst rst_a vddd vss sg13g2_buf_1
xbuf_gain gain gain_a vddd vss sg13g2_buf_1
xbuf_sr sr sr_a vddd vss sg13g2_buf_1
xbuf_ss ss ss_a vddd vss sg13g2_buf_1
xbuf_valid valid valid_a vddd vss sg13g2_buf_1
xbuf_az az az_a vddd vss sg13g2_buf_1
xbuf_tr tr tr_a vddd vss sg13g2_buf_1
xbuf_cap cap cap_a vddd vss sg13g2_buf_1
xbuf_int int int_a vddd vss sg13g2_buf_1

.ends sequencer_bench
