cowrie-pulse loop gains, each loop opened by a Tian probe at the SPICE level
.include benches/fixture.spice

.param range_select=0 reset_level=0 t_inject=100u test_step=0
.param voltage_csa=0 current_csa=0 voltage_pz=0 current_pz=0 voltage_shaper=0 current_shaper=0
.param voltage_buffer=0 current_buffer=0 voltage_cmfb=0 current_cmfb=0

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* switch drivers, as in the front end
Venable enable 0 {vddd}
Vreset reset 0 {reset_level * vddd}
Vbypass bypass 0 {reset_level * vddd}
Vrange range 0 {range_select * vddd}
Xenable_b enable 0 0 vddd vddd en_b sky130_fd_sc_hd__inv_2
Xenable en_b 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
Xreset_b reset 0 0 vddd vddd reset_b sky130_fd_sc_hd__inv_2
Xreset reset_b 0 0 vddd vddd reset_drive sky130_fd_sc_hd__inv_2
Xbypass_b bypass 0 0 vddd vddd bypass_b sky130_fd_sc_hd__inv_2
Xbypass bypass_b 0 0 vddd vddd bypass_drive sky130_fd_sc_hd__inv_2
Xrange_b range 0 0 vddd vddd range_b sky130_fd_sc_hd__inv_2
Xrange range_b 0 0 vddd vddd range_drive sky130_fd_sc_hd__inv_2

Xbias vdda 0 iref en en_b reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl
+ ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate bias

* charge amplifier, probe at its output
Xcsa_amp vdda 0 in csa_amp_out csa_sink csa_load csa_casn csa_casp csa_amp
Vprobe_csa csa_out csa_amp_out dc 0 ac {voltage_csa}
Iprobe_csa 0 csa_out dc 0 ac {current_csa}
Xcsa_network vdda 0 in csa_out test vgf range_drive range_b reset_drive reset_b csa_network

* pole-zero amplifier, probe at its output
Xpz_network 0 csa_out vg pz_out vgf vdda bypass_drive bypass_b range_drive range_b vref_in en_b
+ pz_sink_diode pz_sink_gate pz_network
Xota_p vdda 0 vref_in vg pz_amp_out ib_pz ota_p
Vprobe_pz pz_out pz_amp_out dc 0 ac {voltage_pz}
Iprobe_pz 0 pz_out dc 0 ac {current_pz}

* sallen-key amplifier, probe at its output
Xsk_network 0 pz_out sk_inp sk_out sk_network
Xota_n vdda 0 sk_inp sk_out sk_amp_out ib_sk en en_b ota_n
Vprobe_shaper sk_out sk_amp_out dc 0 ac {voltage_shaper}
Iprobe_shaper 0 sk_out dc 0 ac {current_shaper}

* output buffer, differential probes at both outputs and a probe in the common-mode loop
Xreference vdda 0 vbl vbl_drive vbl_drive ib_ref en en_b ota_n
Xbuffer_network vdda 0 en en_b sk_out vbl_drive buffer_inp buffer_inn outp outn vcm buffer_network
Xfda vdda 0 buffer_inp buffer_inn fda_outp fda_outn vcm cmfb_out cmfb_in ib_buf fda
Vprobe_buffer_p outp fda_outp dc 0 ac {voltage_buffer}
Iprobe_buffer_p 0 outp dc 0 ac {current_buffer}
Vprobe_buffer_n outn fda_outn dc 0 ac {-voltage_buffer}
Iprobe_buffer_n 0 outn dc 0 ac {-current_buffer}
Vprobe_cmfb cmfb_in cmfb_out dc 0 ac {voltage_cmfb}
Iprobe_cmfb 0 cmfb_in dc 0 ac {current_cmfb}

.control
set wr_singlescale
set wr_vecnames

foreach index 1 2 3 4 5 6 7
  if $index = 1
    set loop = csa_120f
    set probe = csa
    set node = csa_out
  end
  if $index = 2
    set loop = csa_1p
    alterparam range_select = 1
  end
  if $index = 3
    set loop = csa_reset
    alterparam range_select = 0
    alterparam reset_level = 1
  end
  if $index = 4
    set loop = pz
    alterparam reset_level = 0
    set probe = pz
    set node = pz_out
  end
  if $index = 5
    set loop = shaper
    set probe = shaper
    set node = sk_out
  end
  if $index = 6
    set loop = buffer
    set probe = buffer
    set node = outp
  end
  if $index = 7
    set loop = cmfb
    set probe = cmfb
    set node = cmfb_in
  end
  set source = vprobe_$probe
  if $index = 6
    set source = vprobe_buffer_p
  end

  * voltage injection, then current injection; reset restores the test
  * source's ac drive, which would excite every loop, so it is set to zero each time
  alterparam voltage_$probe = 1
  alterparam current_$probe = 0
  reset
  alter @vtest[acmag] = 0
  ac dec 20 10 10g
  set voltage_plot = $curplot
  alterparam voltage_$probe = 0
  alterparam current_$probe = 1
  reset
  alter @vtest[acmag] = 0
  ac dec 20 10 10g
  let v1 = {$voltage_plot}.v($node)
  let i1 = {$voltage_plot}.i($source)
  let v2 = v($node)
  let i2 = i($source)
  let gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let gain_real = real(gain)
  let gain_imaginary = imag(gain)
  set table = loop_{$loop}.txt
  wrdata $table gain_real gain_imaginary
  alterparam current_$probe = 0
end
.endc
.end
