* REFERENCE
* CMOS source with 25 ps edges through 100 ohm
Vref ref_src 0 PULSE(0 {vdd} {t_ref} 25p 25p {0.5/f_ref-25p} {1/f_ref})
Rref ref_src ref_in {100*res_scale}
Cref ref_in 0 {0.15f*cap_scale}
