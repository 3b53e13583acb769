v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse width of uwb_timing over trim codes and k} -400 -300 0 0 0.4 0.4 {}
C {uwb_timing.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -90 0 0 {name=l_din sig_type=std_logic lab=din}
C {lab_pin.sym} -100 -70 0 0 {name=l_trim2 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -100 -50 0 0 {name=l_trim1 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -100 -30 0 0 {name=l_trim0 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -100 -10 0 0 {name=l_sel1_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 10 0 0 {name=l_sel1_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 0 {name=l_sel1_0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 50 0 0 {name=l_sel2_2 sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} -100 70 0 0 {name=l_sel2_1 sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} -100 90 0 0 {name=l_sel2_0 sig_type=std_logic lab=sel2_0}
C {lab_pin.sym} 100 -90 0 1 {name=l_pulse sig_type=std_logic lab=pulse}
C {lab_pin.sym} 0 -140 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 140 0 0 {name=l_vss sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l_vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 230 0 0 {name=l_vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} -300 200 0 0 {name=vdin value="pwl(0 0 \{r1\} 0 \{r1+edge\} \{vdd\} \{f1\} \{vdd\} \{f1+edge\} 0 \{r2\} 0 \{r2+edge\} \{vdd\} \{f2\} \{vdd\} \{f2+edge\} 0 \{r3\} 0 \{r3+edge\} \{vdd\} \{f3\} \{vdd\} \{f3+edge\} 0 \{r4\} 0 \{r4+edge\} \{vdd\} \{f4\} \{vdd\} \{f4+edge\} 0 \{r5\} 0 \{r5+edge\} \{vdd\} \{f5\} \{vdd\} \{f5+edge\} 0 \{r6\} 0 \{r6+edge\} \{vdd\} \{f6\} \{vdd\} \{f6+edge\} 0 \{r7\} 0 \{r7+edge\} \{vdd\} \{f7\} \{vdd\} \{f7+edge\} 0)" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l_vdin_p sig_type=std_logic lab=din}
C {lab_pin.sym} -300 230 0 0 {name=l_vdin_m sig_type=std_logic lab=0}
C {vsource.sym} -200 200 0 0 {name=vtrim2 value="\{vdd*(floor(code/4) - 2*floor(code/8))\}" savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l_vtrim2_p sig_type=std_logic lab=trim2}
C {lab_pin.sym} -200 230 0 0 {name=l_vtrim2_m sig_type=std_logic lab=0}
C {vsource.sym} -100 200 0 0 {name=vtrim1 value="\{vdd*(floor(code/2) - 2*floor(code/4))\}" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l_vtrim1_p sig_type=std_logic lab=trim1}
C {lab_pin.sym} -100 230 0 0 {name=l_vtrim1_m sig_type=std_logic lab=0}
C {vsource.sym} 0 200 0 0 {name=vtrim0 value="\{vdd*(code - 2*floor(code/2))\}" savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=l_vtrim0_p sig_type=std_logic lab=trim0}
C {lab_pin.sym} 0 230 0 0 {name=l_vtrim0_m sig_type=std_logic lab=0}
C {vsource.sym} 100 200 0 0 {name=vsel2_2 value="pwl(0 0 \{s4\} 0 \{s4+edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 100 170 0 0 {name=l_vsel2_2_p sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} 100 230 0 0 {name=l_vsel2_2_m sig_type=std_logic lab=0}
C {vsource.sym} 200 200 0 0 {name=vsel2_1 value="pwl(0 0 \{s2\} 0 \{s2+edge\} \{vdd\} \{s4\} \{vdd\} \{s4+edge\} 0 \{s6\} 0 \{s6+edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 200 170 0 0 {name=l_vsel2_1_p sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} 200 230 0 0 {name=l_vsel2_1_m sig_type=std_logic lab=0}
C {vsource.sym} 300 200 0 0 {name=vsel2_0 value="pwl(0 \{vdd\} \{s2\} \{vdd\} \{s2+edge\} 0 \{s3\} 0 \{s3+edge\} \{vdd\} \{s4\} \{vdd\} \{s4+edge\} 0 \{s5\} 0 \{s5+edge\} \{vdd\} \{s6\} \{vdd\} \{s6+edge\} 0 \{s7\} 0 \{s7+edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 300 170 0 0 {name=l_vsel2_0_p sig_type=std_logic lab=sel2_0}
C {lab_pin.sym} 300 230 0 0 {name=l_vsel2_0_m sig_type=std_logic lab=0}
C {code_shown.sym} 300 -260 0 0 {name=control only_toplevel=false value="
* Defaults for a run outside signoff, which sets vdd itself
.param vdd=1.2 code=7 unit=0.19n high=2n low=2n start=0.5n edge=20p

* Window edges
* Window k holds din high for k + 2 units and then low for k + 5 units, each part with its
* margin. On the extracted block at ss, -40 C a pulse starts up to 1.6 ns after din rises, and
* it must end before tap0 is back high. Only tap0 and tap k take part in the pulse. At the slow
* codes a starved unit charges the mux path behind it over about three units, so the low part
* waits that long after tap k + 1 is back high. sel2 steps to k halfway through the low part of
* window k - 1, while tap0 is high.
.param r1=\{start\} f1=\{r1 + 3*unit + high\}
.param r2=\{f1 + 6*unit + low\} f2=\{r2 + 4*unit + high\} s2=\{(f1 + r2)/2\}
.param r3=\{f2 + 7*unit + low\} f3=\{r3 + 5*unit + high\} s3=\{(f2 + r3)/2\}
.param r4=\{f3 + 8*unit + low\} f4=\{r4 + 6*unit + high\} s4=\{(f3 + r4)/2\}
.param r5=\{f4 + 9*unit + low\} f5=\{r5 + 7*unit + high\} s5=\{(f4 + r5)/2\}
.param r6=\{f5 + 10*unit + low\} f6=\{r6 + 8*unit + high\} s6=\{(f5 + r6)/2\}
.param r7=\{f6 + 11*unit + low\} f7=\{r7 + 9*unit + high\} s7=\{(f6 + r7)/2\}
.param stop=\{f7 + 2*unit + low\}
.csparam stop=\{stop\}
.csparam rise1=\{r1\} rise2=\{r2\} rise3=\{r3\} rise4=\{r4\} rise5=\{r5\} rise6=\{r6\} rise7=\{r7\}
.csparam fall1=\{f1\} fall2=\{f2\} fall3=\{f3\} fall4=\{f4\} fall5=\{f5\} fall6=\{f6\} fall7=\{f7\}
.csparam close1=\{r2\} close2=\{r3\} close3=\{r4\} close4=\{r5\} close5=\{r6\} close6=\{r7\} close7=\{stop\}

* Widths at vdd/2 on pulse, one transient per trim code
* unit bounds the slowest unit of a code over the corners, and the checks below fail a slower one.
* steps holds the step count of each code's transient. At 1500 steps the code 7 widths at
* ss, -40 C came within 7 ps of a start from rest with a 12.5 ps step, and at 800 one
* transient at tt stopped on a time step too small.
* A check that fails prints the width again as a word, which the reader refuses as no number.
.control
set num_threads=1
compose bound values 3.4e-9 2.2e-9 1.25e-9 1.06e-9 0.83e-9 0.55e-9 0.35e-9 0.19e-9
compose steps values 1500 1500 1500 1500 1500 1500 1500 1500

foreach code 0 1 2 3 4 5 6 7
  let now = bound[$code]
  alterparam unit = $&now
  alterparam code = $code
  reset
  let tstep = stop / steps[$code]
  tran $&tstep $&stop 0 $&tstep
  let half = v(vdd)[0] / 2
  let ready = 0.9 * v(vdd)[0]

  foreach k 1 2 3 4 5 6 7
    let rise = rise\{$k\}
    let close = close\{$k\}
    meas tran width_c\{$code\}_k\{$k\} trig v(pulse) val=$&half td=$&rise rise=1 targ v(pulse) val=$&half td=$&rise fall=1

    * Check the mux output t2 is high when din rises, else the pulse starts late
    meas tran t2_level find v(xdut.t2) at=$&rise
    if t2_level lt ready
      echo width_c\{$code\}_k\{$k\} = mux_not_ready
    end

    * Check the pulse starts within its window, else it belongs to the next one
    meas tran pulse_start when v(pulse)=$&half rise=1 td=$&rise
    if pulse_start ge close
      echo width_c\{$code\}_k\{$k\} = no_pulse_in_window
    end

    * Check the pulse ends before tap0 rises again, else din cut it short
    meas tran pulse_end when v(pulse)=$&half fall=1 td=$&rise
    meas tran tap0_back when v(xdut.tap0)=$&half rise=1 td=$&rise
    if pulse_end ge tap0_back
      echo width_c\{$code\}_k\{$k\} = cut_short
    end

    * Check tap k was back high from the window before when tap0 fell
    if $k gt 1
      meas tran tapk_back when v(xdut.tap\{$k\})=$&half rise=1 td=$&before
      meas tran tap0_start when v(xdut.tap0)=$&half fall=1 td=$&rise
      if tapk_back ge tap0_start
        echo width_c\{$code\}_k\{$k\} = tap_not_ready
      end
    end
    let before = fall\{$k\}
  end
end
quit
.endc
"}
