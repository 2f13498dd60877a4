* truboost tester pin testbench
* ----------------------------------------------------------------------------
* tester_pin.spice  counter's TM_SDO readout into the tester's 5 pF
* ----------------------------------------------------------------------------

.include $ROOT/build/synth/startup_counter.spice

.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* CLK rises at 10 + 20k ns. The counter counts from the enable until the
* comparator's first HOLD, which the tap step sets so that the code is 85
* at tt (01010101, so every shift turns TM_SDO over and each read draws
* four rising edges into 5 pF from VDDL). The code is then shifted out
* with EN high (t_rd1) and after the disable with EN low (t_rd2), each
* request held for eight cycles and launched 0.2 ns after a CLK rising
* edge, as the tester does.

.param t_edge    = 0.5n
.param t_rst     = 63n
.param t_en      = 230.2n
.param t_hold    = 1945n
.param t_rd1     = 2050.2n
.param t_dis     = 2263n
.param t_rd2     = 2330.2n
.param t_read    = 160n

.csparam t_rd1     = {t_rd1}
.csparam t_rd2     = {t_rd2}
.csparam t_read    = {t_read}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}

vclk  clk_src  0  pulse(0 {vdd} 10n {t_edge} {t_edge} 9.5n 20n)
rclk  clk_src  clk  500

vrst  rst_src  0  pwl(0 0 {t_rst} 0 {t_rst+t_edge} {vdd})
rrst  rst_src  rst_n  500

ven   en_src  0  pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {t_dis} {vdd} {t_dis+t_edge} 0)
ren   en_src  en  500

vtm   tm_src  0  pwl(0 0
+     {t_rd1} 0 {t_rd1+t_edge} {vdd} {t_rd1+t_read} {vdd} {t_rd1+t_read+t_edge} 0
+     {t_rd2} 0 {t_rd2+t_edge} {vdd} {t_rd2+t_read} {vdd} {t_rd2+t_read+t_edge} 0)
rtm   tm_src  tm_shift  500

vref  vref_src  0  0.9
rref  vref_src  vref  10k

* The tap stands for the divider: 20 mV below the reference while the rail
* starts, then 20 mV above it from mid-cycle at t_hold, so HOLD stays high
* and the phases stay frozen through both reads.
vtap  tap_src  0  pwl(0 0.88 {t_hold} 0.88 {t_hold+1n} 0.92)
rtap  tap_src  tap  10k
ctap  tap  0  1.3p

* ----------------------------------------------------------------------------
* Logic rail, clock generator, comparator and counter
* ----------------------------------------------------------------------------
* The pump is left out. Its clock drivers' gates load PH1 and PH2 only
* while the phases run, which they do not during a read.

xldo   vdd vref en tm_shift vddl 0  ldo

xgen   clk en rst_n tm_shift run ph1 ph2 clkc lclk en_l rst_l tm_l vddl 0  clkgen
xcmp   tap vref clkc en_l hold run vddl 0                                 strongarm
xcount lclk rst_l en_l hold tm_l sdo_l vddl 0                             startup_counter
xsdo   sdo_l tm_sdo vdd 0                                                 sdodrv

cclkc   clkc    0  15f
clclk   lclk    0  20f
cen_l   en_l    0  30f
chold   hold    0  10f

* Tester load and route
* The pin current is read through vsdo.
vsdo     tm_sdo  pin  0
ctester  pin     0    5p
cw_sdo   tm_sdo  0    20f

* Gear integration, because trapezoidal integration rang from step to step on
* the counter cells' stack nodes and lifted one of them to 2.4 V.
.option method=gear

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The code held in the flops just before the first read is the one that
* both reads must give, so a bit lost in the first read's rotation also
* fails the second. Each read samples TM_SDO 1 ns before each of the eight
* CLK rising edges after the request, as the tester does, against VDD,
* which the pin driver swings:
* above 80% is a one, below 20% a zero, and a level between is a wrong bit.
* A measure that fails leaves its vector at -1, and the figures are then
* not printed, so the row fails.

.control
set num_threads=1
set wr_singlescale
tran 0.02n 2500n 0 0.1n
rusage time
wrdata tester_pin.txt v(clk) v(en) v(tm_shift) v(lclk) v(tm_l) v(hold) v(vddl) v(tm_sdo) i(vsdo) v(sdo_l) v(xcount.code_0)
write stress.raw

let half = vsup / 2
let broken = 0

* Code held
* code[7] is the counter's TM_SDO output, SDO_L here.
meas tran rail find v(vddl) at=$&t_rd1
let held = 0
foreach node sdo_l xcount.code_6 xcount.code_5 xcount.code_4 xcount.code_3 xcount.code_2 xcount.code_1 xcount.code_0
    let level = -1
    meas tran level find v($node) at=$&t_rd1
    if level < -0.5
        let broken = 1
    end
    let held = 2 * held
    if level > 0.5 * rail
        let held = held + 1
    end
end

* Reads
let read = 0
let wrong_total = 0
let margin_min = 1
let vddl_min = vsup
let droop_max = 0
foreach start $&t_rd1 $&t_rd2
    let read = read + 1
    let stop = $start + t_read
    let rail_start = -1
    let rail_low = -1
    meas tran rail_start find v(vddl) at=$start
    meas tran rail_low min v(vddl) from=$start to=$&stop
    if rail_low < 0
        let broken = 1
    end
    if rail_low < vddl_min
        let vddl_min = rail_low
    end
    if rail_start - rail_low > droop_max
        let droop_max = rail_start - rail_low
    end

    let t_request = -1
    meas tran t_request when v(tm_shift)=$&half rise=1 td=$start
    if t_request < 0
        let broken = 1
    end
    let code = 0
    let k = 1
    while k <= 8
        let weight = 2 ^ (8 - k)
        let expected = floor(held / weight) - 2 * floor(held / (2 * weight))
        let t_bit = -1
        meas tran t_bit when v(clk)=$&half rise=$&k td=$&t_request
        if t_bit < 0
            let broken = 1
            let t_bit = t_request + 1e-9
        end
        let t_bit = t_bit - 1e-9
        meas tran level find v(tm_sdo) at=$&t_bit
        let fraction = level / vsup
        if expected = 1
            let margin = fraction
        else
            let margin = 1 - fraction
        end
        if margin < margin_min
            let margin_min = margin
        end
        if fraction > 0.8
            let bit = 1
        else
            let bit = 0
            if fraction >= 0.2
                let bit = 1 - expected
            end
        end
        if bit <> expected
            let wrong_total = wrong_total + 1
        end
        let code = 2 * code + bit
        let k = k + 1
    end
    if read = 1
        let code_high = code
    else
        let code_low = code
    end
end

let margin_pct = margin_min * 100
let droop_mv = droop_max * 1e3
let peak_ma = vecmax(abs(i(vsdo))) * 1e3
if broken = 0
    echo "sdo_code_held = $&held"
    echo "sdo_code_en_high = $&code_high"
    echo "sdo_code_en_low = $&code_low"
    echo "sdo_wrong_bits = $&wrong_total"
    echo "sdo_level_min_pct = $&margin_pct"
    echo "sdo_peak_ma = $&peak_ma"
    echo "vddl_read_min_v = $&vddl_min"
    echo "vddl_read_droop_mv = $&droop_mv"
else
    echo "tester_pin: a sample time or a level was not found"
end
.endc

.end
