* typed by benches/make_preset.py; edit the script, not this file
.save v(clk) v(vdd) v(addr0) v(addr1) v(addr2) v(addr3) v(we) v(wl_en) v(xcore.sae)
.save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
.save v(xcore.xarray.xcol0.q0) v(xcore.xarray.xcol0.q1) v(xcore.xarray.xcol0.q2) v(xcore.xarray.xcol0.q3) v(xcore.xarray.xcol0.q4) v(xcore.xarray.xcol0.q5) v(xcore.xarray.xcol0.q6) v(xcore.xarray.xcol0.q7) v(xcore.xarray.xcol0.q8) v(xcore.xarray.xcol0.q9) v(xcore.xarray.xcol0.q10) v(xcore.xarray.xcol0.q11) v(xcore.xarray.xcol0.q12) v(xcore.xarray.xcol0.q13) v(xcore.xarray.xcol0.q14) v(xcore.xarray.xcol0.q15)
.save v(xcore.xarray.xcol1.q0) v(xcore.xarray.xcol1.q1) v(xcore.xarray.xcol1.q2) v(xcore.xarray.xcol1.q3) v(xcore.xarray.xcol1.q4) v(xcore.xarray.xcol1.q5) v(xcore.xarray.xcol1.q6) v(xcore.xarray.xcol1.q7) v(xcore.xarray.xcol1.q8) v(xcore.xarray.xcol1.q9) v(xcore.xarray.xcol1.q10) v(xcore.xarray.xcol1.q11) v(xcore.xarray.xcol1.q12) v(xcore.xarray.xcol1.q13) v(xcore.xarray.xcol1.q14) v(xcore.xarray.xcol1.q15)
.save v(xcore.xarray.xcol2.q0) v(xcore.xarray.xcol2.q1) v(xcore.xarray.xcol2.q2) v(xcore.xarray.xcol2.q3) v(xcore.xarray.xcol2.q4) v(xcore.xarray.xcol2.q5) v(xcore.xarray.xcol2.q6) v(xcore.xarray.xcol2.q7) v(xcore.xarray.xcol2.q8) v(xcore.xarray.xcol2.q9) v(xcore.xarray.xcol2.q10) v(xcore.xarray.xcol2.q11) v(xcore.xarray.xcol2.q12) v(xcore.xarray.xcol2.q13) v(xcore.xarray.xcol2.q14) v(xcore.xarray.xcol2.q15)
.save v(xcore.xarray.xcol3.q0) v(xcore.xarray.xcol3.q1) v(xcore.xarray.xcol3.q2) v(xcore.xarray.xcol3.q3) v(xcore.xarray.xcol3.q4) v(xcore.xarray.xcol3.q5) v(xcore.xarray.xcol3.q6) v(xcore.xarray.xcol3.q7) v(xcore.xarray.xcol3.q8) v(xcore.xarray.xcol3.q9) v(xcore.xarray.xcol3.q10) v(xcore.xarray.xcol3.q11) v(xcore.xarray.xcol3.q12) v(xcore.xarray.xcol3.q13) v(xcore.xarray.xcol3.q14) v(xcore.xarray.xcol3.q15)
.save v(xcore.xarray.xcol4.q0) v(xcore.xarray.xcol4.q1) v(xcore.xarray.xcol4.q2) v(xcore.xarray.xcol4.q3) v(xcore.xarray.xcol4.q4) v(xcore.xarray.xcol4.q5) v(xcore.xarray.xcol4.q6) v(xcore.xarray.xcol4.q7) v(xcore.xarray.xcol4.q8) v(xcore.xarray.xcol4.q9) v(xcore.xarray.xcol4.q10) v(xcore.xarray.xcol4.q11) v(xcore.xarray.xcol4.q12) v(xcore.xarray.xcol4.q13) v(xcore.xarray.xcol4.q14) v(xcore.xarray.xcol4.q15)
.save v(xcore.xarray.xcol5.q0) v(xcore.xarray.xcol5.q1) v(xcore.xarray.xcol5.q2) v(xcore.xarray.xcol5.q3) v(xcore.xarray.xcol5.q4) v(xcore.xarray.xcol5.q5) v(xcore.xarray.xcol5.q6) v(xcore.xarray.xcol5.q7) v(xcore.xarray.xcol5.q8) v(xcore.xarray.xcol5.q9) v(xcore.xarray.xcol5.q10) v(xcore.xarray.xcol5.q11) v(xcore.xarray.xcol5.q12) v(xcore.xarray.xcol5.q13) v(xcore.xarray.xcol5.q14) v(xcore.xarray.xcol5.q15)
.save v(xcore.xarray.xcol6.q0) v(xcore.xarray.xcol6.q1) v(xcore.xarray.xcol6.q2) v(xcore.xarray.xcol6.q3) v(xcore.xarray.xcol6.q4) v(xcore.xarray.xcol6.q5) v(xcore.xarray.xcol6.q6) v(xcore.xarray.xcol6.q7) v(xcore.xarray.xcol6.q8) v(xcore.xarray.xcol6.q9) v(xcore.xarray.xcol6.q10) v(xcore.xarray.xcol6.q11) v(xcore.xarray.xcol6.q12) v(xcore.xarray.xcol6.q13) v(xcore.xarray.xcol6.q14) v(xcore.xarray.xcol6.q15)
.save v(xcore.xarray.xcol7.q0) v(xcore.xarray.xcol7.q1) v(xcore.xarray.xcol7.q2) v(xcore.xarray.xcol7.q3) v(xcore.xarray.xcol7.q4) v(xcore.xarray.xcol7.q5) v(xcore.xarray.xcol7.q6) v(xcore.xarray.xcol7.q7) v(xcore.xarray.xcol7.q8) v(xcore.xarray.xcol7.q9) v(xcore.xarray.xcol7.q10) v(xcore.xarray.xcol7.q11) v(xcore.xarray.xcol7.q12) v(xcore.xarray.xcol7.q13) v(xcore.xarray.xcol7.q14) v(xcore.xarray.xcol7.q15)
.save v(xcore.xarray.xcol8.q0) v(xcore.xarray.xcol8.q1) v(xcore.xarray.xcol8.q2) v(xcore.xarray.xcol8.q3) v(xcore.xarray.xcol8.q4) v(xcore.xarray.xcol8.q5) v(xcore.xarray.xcol8.q6) v(xcore.xarray.xcol8.q7) v(xcore.xarray.xcol8.q8) v(xcore.xarray.xcol8.q9) v(xcore.xarray.xcol8.q10) v(xcore.xarray.xcol8.q11) v(xcore.xarray.xcol8.q12) v(xcore.xarray.xcol8.q13) v(xcore.xarray.xcol8.q14) v(xcore.xarray.xcol8.q15)
.save v(xcore.xarray.xcol9.q0) v(xcore.xarray.xcol9.q1) v(xcore.xarray.xcol9.q2) v(xcore.xarray.xcol9.q3) v(xcore.xarray.xcol9.q4) v(xcore.xarray.xcol9.q5) v(xcore.xarray.xcol9.q6) v(xcore.xarray.xcol9.q7) v(xcore.xarray.xcol9.q8) v(xcore.xarray.xcol9.q9) v(xcore.xarray.xcol9.q10) v(xcore.xarray.xcol9.q11) v(xcore.xarray.xcol9.q12) v(xcore.xarray.xcol9.q13) v(xcore.xarray.xcol9.q14) v(xcore.xarray.xcol9.q15)
.save v(xcore.xarray.xcol10.q0) v(xcore.xarray.xcol10.q1) v(xcore.xarray.xcol10.q2) v(xcore.xarray.xcol10.q3) v(xcore.xarray.xcol10.q4) v(xcore.xarray.xcol10.q5) v(xcore.xarray.xcol10.q6) v(xcore.xarray.xcol10.q7) v(xcore.xarray.xcol10.q8) v(xcore.xarray.xcol10.q9) v(xcore.xarray.xcol10.q10) v(xcore.xarray.xcol10.q11) v(xcore.xarray.xcol10.q12) v(xcore.xarray.xcol10.q13) v(xcore.xarray.xcol10.q14) v(xcore.xarray.xcol10.q15)
.save v(xcore.xarray.xcol11.q0) v(xcore.xarray.xcol11.q1) v(xcore.xarray.xcol11.q2) v(xcore.xarray.xcol11.q3) v(xcore.xarray.xcol11.q4) v(xcore.xarray.xcol11.q5) v(xcore.xarray.xcol11.q6) v(xcore.xarray.xcol11.q7) v(xcore.xarray.xcol11.q8) v(xcore.xarray.xcol11.q9) v(xcore.xarray.xcol11.q10) v(xcore.xarray.xcol11.q11) v(xcore.xarray.xcol11.q12) v(xcore.xarray.xcol11.q13) v(xcore.xarray.xcol11.q14) v(xcore.xarray.xcol11.q15)
.save v(xcore.xarray.xcol12.q0) v(xcore.xarray.xcol12.q1) v(xcore.xarray.xcol12.q2) v(xcore.xarray.xcol12.q3) v(xcore.xarray.xcol12.q4) v(xcore.xarray.xcol12.q5) v(xcore.xarray.xcol12.q6) v(xcore.xarray.xcol12.q7) v(xcore.xarray.xcol12.q8) v(xcore.xarray.xcol12.q9) v(xcore.xarray.xcol12.q10) v(xcore.xarray.xcol12.q11) v(xcore.xarray.xcol12.q12) v(xcore.xarray.xcol12.q13) v(xcore.xarray.xcol12.q14) v(xcore.xarray.xcol12.q15)
.save v(xcore.xarray.xcol13.q0) v(xcore.xarray.xcol13.q1) v(xcore.xarray.xcol13.q2) v(xcore.xarray.xcol13.q3) v(xcore.xarray.xcol13.q4) v(xcore.xarray.xcol13.q5) v(xcore.xarray.xcol13.q6) v(xcore.xarray.xcol13.q7) v(xcore.xarray.xcol13.q8) v(xcore.xarray.xcol13.q9) v(xcore.xarray.xcol13.q10) v(xcore.xarray.xcol13.q11) v(xcore.xarray.xcol13.q12) v(xcore.xarray.xcol13.q13) v(xcore.xarray.xcol13.q14) v(xcore.xarray.xcol13.q15)
.save v(xcore.xarray.xcol14.q0) v(xcore.xarray.xcol14.q1) v(xcore.xarray.xcol14.q2) v(xcore.xarray.xcol14.q3) v(xcore.xarray.xcol14.q4) v(xcore.xarray.xcol14.q5) v(xcore.xarray.xcol14.q6) v(xcore.xarray.xcol14.q7) v(xcore.xarray.xcol14.q8) v(xcore.xarray.xcol14.q9) v(xcore.xarray.xcol14.q10) v(xcore.xarray.xcol14.q11) v(xcore.xarray.xcol14.q12) v(xcore.xarray.xcol14.q13) v(xcore.xarray.xcol14.q14) v(xcore.xarray.xcol14.q15)
.save v(xcore.xarray.xcol15.q0) v(xcore.xarray.xcol15.q1) v(xcore.xarray.xcol15.q2) v(xcore.xarray.xcol15.q3) v(xcore.xarray.xcol15.q4) v(xcore.xarray.xcol15.q5) v(xcore.xarray.xcol15.q6) v(xcore.xarray.xcol15.q7) v(xcore.xarray.xcol15.q8) v(xcore.xarray.xcol15.q9) v(xcore.xarray.xcol15.q10) v(xcore.xarray.xcol15.q11) v(xcore.xarray.xcol15.q12) v(xcore.xarray.xcol15.q13) v(xcore.xarray.xcol15.q14) v(xcore.xarray.xcol15.q15)
