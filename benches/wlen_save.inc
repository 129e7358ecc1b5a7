* typed by benches/make_preset.py; edit the script, not this file
.save v(clk) v(vdd) v(addr0) v(addr1) v(addr2) v(addr3) v(we) v(wl_en) v(xcore.sae)
.save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
.save v(xcore.xarray.c0q0) v(xcore.xarray.c0q1) v(xcore.xarray.c0q2) v(xcore.xarray.c0q3) v(xcore.xarray.c0q4) v(xcore.xarray.c0q5) v(xcore.xarray.c0q6) v(xcore.xarray.c0q7) v(xcore.xarray.c0q8) v(xcore.xarray.c0q9) v(xcore.xarray.c0q10) v(xcore.xarray.c0q11) v(xcore.xarray.c0q12) v(xcore.xarray.c0q13) v(xcore.xarray.c0q14) v(xcore.xarray.c0q15)
.save v(xcore.xarray.c1q0) v(xcore.xarray.c1q1) v(xcore.xarray.c1q2) v(xcore.xarray.c1q3) v(xcore.xarray.c1q4) v(xcore.xarray.c1q5) v(xcore.xarray.c1q6) v(xcore.xarray.c1q7) v(xcore.xarray.c1q8) v(xcore.xarray.c1q9) v(xcore.xarray.c1q10) v(xcore.xarray.c1q11) v(xcore.xarray.c1q12) v(xcore.xarray.c1q13) v(xcore.xarray.c1q14) v(xcore.xarray.c1q15)
.save v(xcore.xarray.c2q0) v(xcore.xarray.c2q1) v(xcore.xarray.c2q2) v(xcore.xarray.c2q3) v(xcore.xarray.c2q4) v(xcore.xarray.c2q5) v(xcore.xarray.c2q6) v(xcore.xarray.c2q7) v(xcore.xarray.c2q8) v(xcore.xarray.c2q9) v(xcore.xarray.c2q10) v(xcore.xarray.c2q11) v(xcore.xarray.c2q12) v(xcore.xarray.c2q13) v(xcore.xarray.c2q14) v(xcore.xarray.c2q15)
.save v(xcore.xarray.c3q0) v(xcore.xarray.c3q1) v(xcore.xarray.c3q2) v(xcore.xarray.c3q3) v(xcore.xarray.c3q4) v(xcore.xarray.c3q5) v(xcore.xarray.c3q6) v(xcore.xarray.c3q7) v(xcore.xarray.c3q8) v(xcore.xarray.c3q9) v(xcore.xarray.c3q10) v(xcore.xarray.c3q11) v(xcore.xarray.c3q12) v(xcore.xarray.c3q13) v(xcore.xarray.c3q14) v(xcore.xarray.c3q15)
.save v(xcore.xarray.c4q0) v(xcore.xarray.c4q1) v(xcore.xarray.c4q2) v(xcore.xarray.c4q3) v(xcore.xarray.c4q4) v(xcore.xarray.c4q5) v(xcore.xarray.c4q6) v(xcore.xarray.c4q7) v(xcore.xarray.c4q8) v(xcore.xarray.c4q9) v(xcore.xarray.c4q10) v(xcore.xarray.c4q11) v(xcore.xarray.c4q12) v(xcore.xarray.c4q13) v(xcore.xarray.c4q14) v(xcore.xarray.c4q15)
.save v(xcore.xarray.c5q0) v(xcore.xarray.c5q1) v(xcore.xarray.c5q2) v(xcore.xarray.c5q3) v(xcore.xarray.c5q4) v(xcore.xarray.c5q5) v(xcore.xarray.c5q6) v(xcore.xarray.c5q7) v(xcore.xarray.c5q8) v(xcore.xarray.c5q9) v(xcore.xarray.c5q10) v(xcore.xarray.c5q11) v(xcore.xarray.c5q12) v(xcore.xarray.c5q13) v(xcore.xarray.c5q14) v(xcore.xarray.c5q15)
.save v(xcore.xarray.c6q0) v(xcore.xarray.c6q1) v(xcore.xarray.c6q2) v(xcore.xarray.c6q3) v(xcore.xarray.c6q4) v(xcore.xarray.c6q5) v(xcore.xarray.c6q6) v(xcore.xarray.c6q7) v(xcore.xarray.c6q8) v(xcore.xarray.c6q9) v(xcore.xarray.c6q10) v(xcore.xarray.c6q11) v(xcore.xarray.c6q12) v(xcore.xarray.c6q13) v(xcore.xarray.c6q14) v(xcore.xarray.c6q15)
.save v(xcore.xarray.c7q0) v(xcore.xarray.c7q1) v(xcore.xarray.c7q2) v(xcore.xarray.c7q3) v(xcore.xarray.c7q4) v(xcore.xarray.c7q5) v(xcore.xarray.c7q6) v(xcore.xarray.c7q7) v(xcore.xarray.c7q8) v(xcore.xarray.c7q9) v(xcore.xarray.c7q10) v(xcore.xarray.c7q11) v(xcore.xarray.c7q12) v(xcore.xarray.c7q13) v(xcore.xarray.c7q14) v(xcore.xarray.c7q15)
.save v(xcore.xarray.c8q0) v(xcore.xarray.c8q1) v(xcore.xarray.c8q2) v(xcore.xarray.c8q3) v(xcore.xarray.c8q4) v(xcore.xarray.c8q5) v(xcore.xarray.c8q6) v(xcore.xarray.c8q7) v(xcore.xarray.c8q8) v(xcore.xarray.c8q9) v(xcore.xarray.c8q10) v(xcore.xarray.c8q11) v(xcore.xarray.c8q12) v(xcore.xarray.c8q13) v(xcore.xarray.c8q14) v(xcore.xarray.c8q15)
.save v(xcore.xarray.c9q0) v(xcore.xarray.c9q1) v(xcore.xarray.c9q2) v(xcore.xarray.c9q3) v(xcore.xarray.c9q4) v(xcore.xarray.c9q5) v(xcore.xarray.c9q6) v(xcore.xarray.c9q7) v(xcore.xarray.c9q8) v(xcore.xarray.c9q9) v(xcore.xarray.c9q10) v(xcore.xarray.c9q11) v(xcore.xarray.c9q12) v(xcore.xarray.c9q13) v(xcore.xarray.c9q14) v(xcore.xarray.c9q15)
.save v(xcore.xarray.c10q0) v(xcore.xarray.c10q1) v(xcore.xarray.c10q2) v(xcore.xarray.c10q3) v(xcore.xarray.c10q4) v(xcore.xarray.c10q5) v(xcore.xarray.c10q6) v(xcore.xarray.c10q7) v(xcore.xarray.c10q8) v(xcore.xarray.c10q9) v(xcore.xarray.c10q10) v(xcore.xarray.c10q11) v(xcore.xarray.c10q12) v(xcore.xarray.c10q13) v(xcore.xarray.c10q14) v(xcore.xarray.c10q15)
.save v(xcore.xarray.c11q0) v(xcore.xarray.c11q1) v(xcore.xarray.c11q2) v(xcore.xarray.c11q3) v(xcore.xarray.c11q4) v(xcore.xarray.c11q5) v(xcore.xarray.c11q6) v(xcore.xarray.c11q7) v(xcore.xarray.c11q8) v(xcore.xarray.c11q9) v(xcore.xarray.c11q10) v(xcore.xarray.c11q11) v(xcore.xarray.c11q12) v(xcore.xarray.c11q13) v(xcore.xarray.c11q14) v(xcore.xarray.c11q15)
.save v(xcore.xarray.c12q0) v(xcore.xarray.c12q1) v(xcore.xarray.c12q2) v(xcore.xarray.c12q3) v(xcore.xarray.c12q4) v(xcore.xarray.c12q5) v(xcore.xarray.c12q6) v(xcore.xarray.c12q7) v(xcore.xarray.c12q8) v(xcore.xarray.c12q9) v(xcore.xarray.c12q10) v(xcore.xarray.c12q11) v(xcore.xarray.c12q12) v(xcore.xarray.c12q13) v(xcore.xarray.c12q14) v(xcore.xarray.c12q15)
.save v(xcore.xarray.c13q0) v(xcore.xarray.c13q1) v(xcore.xarray.c13q2) v(xcore.xarray.c13q3) v(xcore.xarray.c13q4) v(xcore.xarray.c13q5) v(xcore.xarray.c13q6) v(xcore.xarray.c13q7) v(xcore.xarray.c13q8) v(xcore.xarray.c13q9) v(xcore.xarray.c13q10) v(xcore.xarray.c13q11) v(xcore.xarray.c13q12) v(xcore.xarray.c13q13) v(xcore.xarray.c13q14) v(xcore.xarray.c13q15)
.save v(xcore.xarray.c14q0) v(xcore.xarray.c14q1) v(xcore.xarray.c14q2) v(xcore.xarray.c14q3) v(xcore.xarray.c14q4) v(xcore.xarray.c14q5) v(xcore.xarray.c14q6) v(xcore.xarray.c14q7) v(xcore.xarray.c14q8) v(xcore.xarray.c14q9) v(xcore.xarray.c14q10) v(xcore.xarray.c14q11) v(xcore.xarray.c14q12) v(xcore.xarray.c14q13) v(xcore.xarray.c14q14) v(xcore.xarray.c14q15)
.save v(xcore.xarray.c15q0) v(xcore.xarray.c15q1) v(xcore.xarray.c15q2) v(xcore.xarray.c15q3) v(xcore.xarray.c15q4) v(xcore.xarray.c15q5) v(xcore.xarray.c15q6) v(xcore.xarray.c15q7) v(xcore.xarray.c15q8) v(xcore.xarray.c15q9) v(xcore.xarray.c15q10) v(xcore.xarray.c15q11) v(xcore.xarray.c15q12) v(xcore.xarray.c15q13) v(xcore.xarray.c15q14) v(xcore.xarray.c15q15)
