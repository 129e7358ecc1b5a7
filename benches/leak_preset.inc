* typed by benches/make_preset.py; edit the script, not this file
* the array alone in the leak bench, holding a checkerboard and its replica cells at 0
.ic v(xarray.c0q0)={0} v(xarray.c0qb0)={vdd}
.ic v(xarray.c0q1)={vdd} v(xarray.c0qb1)={0}
.ic v(xarray.c0q2)={0} v(xarray.c0qb2)={vdd}
.ic v(xarray.c0q3)={vdd} v(xarray.c0qb3)={0}
.ic v(xarray.c0q4)={0} v(xarray.c0qb4)={vdd}
.ic v(xarray.c0q5)={vdd} v(xarray.c0qb5)={0}
.ic v(xarray.c0q6)={0} v(xarray.c0qb6)={vdd}
.ic v(xarray.c0q7)={vdd} v(xarray.c0qb7)={0}
.ic v(xarray.c0q8)={0} v(xarray.c0qb8)={vdd}
.ic v(xarray.c0q9)={vdd} v(xarray.c0qb9)={0}
.ic v(xarray.c0q10)={0} v(xarray.c0qb10)={vdd}
.ic v(xarray.c0q11)={vdd} v(xarray.c0qb11)={0}
.ic v(xarray.c0q12)={0} v(xarray.c0qb12)={vdd}
.ic v(xarray.c0q13)={vdd} v(xarray.c0qb13)={0}
.ic v(xarray.c0q14)={0} v(xarray.c0qb14)={vdd}
.ic v(xarray.c0q15)={vdd} v(xarray.c0qb15)={0}
.ic v(xarray.c1q0)={vdd} v(xarray.c1qb0)={0}
.ic v(xarray.c1q1)={0} v(xarray.c1qb1)={vdd}
.ic v(xarray.c1q2)={vdd} v(xarray.c1qb2)={0}
.ic v(xarray.c1q3)={0} v(xarray.c1qb3)={vdd}
.ic v(xarray.c1q4)={vdd} v(xarray.c1qb4)={0}
.ic v(xarray.c1q5)={0} v(xarray.c1qb5)={vdd}
.ic v(xarray.c1q6)={vdd} v(xarray.c1qb6)={0}
.ic v(xarray.c1q7)={0} v(xarray.c1qb7)={vdd}
.ic v(xarray.c1q8)={vdd} v(xarray.c1qb8)={0}
.ic v(xarray.c1q9)={0} v(xarray.c1qb9)={vdd}
.ic v(xarray.c1q10)={vdd} v(xarray.c1qb10)={0}
.ic v(xarray.c1q11)={0} v(xarray.c1qb11)={vdd}
.ic v(xarray.c1q12)={vdd} v(xarray.c1qb12)={0}
.ic v(xarray.c1q13)={0} v(xarray.c1qb13)={vdd}
.ic v(xarray.c1q14)={vdd} v(xarray.c1qb14)={0}
.ic v(xarray.c1q15)={0} v(xarray.c1qb15)={vdd}
.ic v(xarray.c2q0)={0} v(xarray.c2qb0)={vdd}
.ic v(xarray.c2q1)={vdd} v(xarray.c2qb1)={0}
.ic v(xarray.c2q2)={0} v(xarray.c2qb2)={vdd}
.ic v(xarray.c2q3)={vdd} v(xarray.c2qb3)={0}
.ic v(xarray.c2q4)={0} v(xarray.c2qb4)={vdd}
.ic v(xarray.c2q5)={vdd} v(xarray.c2qb5)={0}
.ic v(xarray.c2q6)={0} v(xarray.c2qb6)={vdd}
.ic v(xarray.c2q7)={vdd} v(xarray.c2qb7)={0}
.ic v(xarray.c2q8)={0} v(xarray.c2qb8)={vdd}
.ic v(xarray.c2q9)={vdd} v(xarray.c2qb9)={0}
.ic v(xarray.c2q10)={0} v(xarray.c2qb10)={vdd}
.ic v(xarray.c2q11)={vdd} v(xarray.c2qb11)={0}
.ic v(xarray.c2q12)={0} v(xarray.c2qb12)={vdd}
.ic v(xarray.c2q13)={vdd} v(xarray.c2qb13)={0}
.ic v(xarray.c2q14)={0} v(xarray.c2qb14)={vdd}
.ic v(xarray.c2q15)={vdd} v(xarray.c2qb15)={0}
.ic v(xarray.c3q0)={vdd} v(xarray.c3qb0)={0}
.ic v(xarray.c3q1)={0} v(xarray.c3qb1)={vdd}
.ic v(xarray.c3q2)={vdd} v(xarray.c3qb2)={0}
.ic v(xarray.c3q3)={0} v(xarray.c3qb3)={vdd}
.ic v(xarray.c3q4)={vdd} v(xarray.c3qb4)={0}
.ic v(xarray.c3q5)={0} v(xarray.c3qb5)={vdd}
.ic v(xarray.c3q6)={vdd} v(xarray.c3qb6)={0}
.ic v(xarray.c3q7)={0} v(xarray.c3qb7)={vdd}
.ic v(xarray.c3q8)={vdd} v(xarray.c3qb8)={0}
.ic v(xarray.c3q9)={0} v(xarray.c3qb9)={vdd}
.ic v(xarray.c3q10)={vdd} v(xarray.c3qb10)={0}
.ic v(xarray.c3q11)={0} v(xarray.c3qb11)={vdd}
.ic v(xarray.c3q12)={vdd} v(xarray.c3qb12)={0}
.ic v(xarray.c3q13)={0} v(xarray.c3qb13)={vdd}
.ic v(xarray.c3q14)={vdd} v(xarray.c3qb14)={0}
.ic v(xarray.c3q15)={0} v(xarray.c3qb15)={vdd}
.ic v(xarray.c4q0)={0} v(xarray.c4qb0)={vdd}
.ic v(xarray.c4q1)={vdd} v(xarray.c4qb1)={0}
.ic v(xarray.c4q2)={0} v(xarray.c4qb2)={vdd}
.ic v(xarray.c4q3)={vdd} v(xarray.c4qb3)={0}
.ic v(xarray.c4q4)={0} v(xarray.c4qb4)={vdd}
.ic v(xarray.c4q5)={vdd} v(xarray.c4qb5)={0}
.ic v(xarray.c4q6)={0} v(xarray.c4qb6)={vdd}
.ic v(xarray.c4q7)={vdd} v(xarray.c4qb7)={0}
.ic v(xarray.c4q8)={0} v(xarray.c4qb8)={vdd}
.ic v(xarray.c4q9)={vdd} v(xarray.c4qb9)={0}
.ic v(xarray.c4q10)={0} v(xarray.c4qb10)={vdd}
.ic v(xarray.c4q11)={vdd} v(xarray.c4qb11)={0}
.ic v(xarray.c4q12)={0} v(xarray.c4qb12)={vdd}
.ic v(xarray.c4q13)={vdd} v(xarray.c4qb13)={0}
.ic v(xarray.c4q14)={0} v(xarray.c4qb14)={vdd}
.ic v(xarray.c4q15)={vdd} v(xarray.c4qb15)={0}
.ic v(xarray.c5q0)={vdd} v(xarray.c5qb0)={0}
.ic v(xarray.c5q1)={0} v(xarray.c5qb1)={vdd}
.ic v(xarray.c5q2)={vdd} v(xarray.c5qb2)={0}
.ic v(xarray.c5q3)={0} v(xarray.c5qb3)={vdd}
.ic v(xarray.c5q4)={vdd} v(xarray.c5qb4)={0}
.ic v(xarray.c5q5)={0} v(xarray.c5qb5)={vdd}
.ic v(xarray.c5q6)={vdd} v(xarray.c5qb6)={0}
.ic v(xarray.c5q7)={0} v(xarray.c5qb7)={vdd}
.ic v(xarray.c5q8)={vdd} v(xarray.c5qb8)={0}
.ic v(xarray.c5q9)={0} v(xarray.c5qb9)={vdd}
.ic v(xarray.c5q10)={vdd} v(xarray.c5qb10)={0}
.ic v(xarray.c5q11)={0} v(xarray.c5qb11)={vdd}
.ic v(xarray.c5q12)={vdd} v(xarray.c5qb12)={0}
.ic v(xarray.c5q13)={0} v(xarray.c5qb13)={vdd}
.ic v(xarray.c5q14)={vdd} v(xarray.c5qb14)={0}
.ic v(xarray.c5q15)={0} v(xarray.c5qb15)={vdd}
.ic v(xarray.c6q0)={0} v(xarray.c6qb0)={vdd}
.ic v(xarray.c6q1)={vdd} v(xarray.c6qb1)={0}
.ic v(xarray.c6q2)={0} v(xarray.c6qb2)={vdd}
.ic v(xarray.c6q3)={vdd} v(xarray.c6qb3)={0}
.ic v(xarray.c6q4)={0} v(xarray.c6qb4)={vdd}
.ic v(xarray.c6q5)={vdd} v(xarray.c6qb5)={0}
.ic v(xarray.c6q6)={0} v(xarray.c6qb6)={vdd}
.ic v(xarray.c6q7)={vdd} v(xarray.c6qb7)={0}
.ic v(xarray.c6q8)={0} v(xarray.c6qb8)={vdd}
.ic v(xarray.c6q9)={vdd} v(xarray.c6qb9)={0}
.ic v(xarray.c6q10)={0} v(xarray.c6qb10)={vdd}
.ic v(xarray.c6q11)={vdd} v(xarray.c6qb11)={0}
.ic v(xarray.c6q12)={0} v(xarray.c6qb12)={vdd}
.ic v(xarray.c6q13)={vdd} v(xarray.c6qb13)={0}
.ic v(xarray.c6q14)={0} v(xarray.c6qb14)={vdd}
.ic v(xarray.c6q15)={vdd} v(xarray.c6qb15)={0}
.ic v(xarray.c7q0)={vdd} v(xarray.c7qb0)={0}
.ic v(xarray.c7q1)={0} v(xarray.c7qb1)={vdd}
.ic v(xarray.c7q2)={vdd} v(xarray.c7qb2)={0}
.ic v(xarray.c7q3)={0} v(xarray.c7qb3)={vdd}
.ic v(xarray.c7q4)={vdd} v(xarray.c7qb4)={0}
.ic v(xarray.c7q5)={0} v(xarray.c7qb5)={vdd}
.ic v(xarray.c7q6)={vdd} v(xarray.c7qb6)={0}
.ic v(xarray.c7q7)={0} v(xarray.c7qb7)={vdd}
.ic v(xarray.c7q8)={vdd} v(xarray.c7qb8)={0}
.ic v(xarray.c7q9)={0} v(xarray.c7qb9)={vdd}
.ic v(xarray.c7q10)={vdd} v(xarray.c7qb10)={0}
.ic v(xarray.c7q11)={0} v(xarray.c7qb11)={vdd}
.ic v(xarray.c7q12)={vdd} v(xarray.c7qb12)={0}
.ic v(xarray.c7q13)={0} v(xarray.c7qb13)={vdd}
.ic v(xarray.c7q14)={vdd} v(xarray.c7qb14)={0}
.ic v(xarray.c7q15)={0} v(xarray.c7qb15)={vdd}
.ic v(xarray.c8q0)={0} v(xarray.c8qb0)={vdd}
.ic v(xarray.c8q1)={vdd} v(xarray.c8qb1)={0}
.ic v(xarray.c8q2)={0} v(xarray.c8qb2)={vdd}
.ic v(xarray.c8q3)={vdd} v(xarray.c8qb3)={0}
.ic v(xarray.c8q4)={0} v(xarray.c8qb4)={vdd}
.ic v(xarray.c8q5)={vdd} v(xarray.c8qb5)={0}
.ic v(xarray.c8q6)={0} v(xarray.c8qb6)={vdd}
.ic v(xarray.c8q7)={vdd} v(xarray.c8qb7)={0}
.ic v(xarray.c8q8)={0} v(xarray.c8qb8)={vdd}
.ic v(xarray.c8q9)={vdd} v(xarray.c8qb9)={0}
.ic v(xarray.c8q10)={0} v(xarray.c8qb10)={vdd}
.ic v(xarray.c8q11)={vdd} v(xarray.c8qb11)={0}
.ic v(xarray.c8q12)={0} v(xarray.c8qb12)={vdd}
.ic v(xarray.c8q13)={vdd} v(xarray.c8qb13)={0}
.ic v(xarray.c8q14)={0} v(xarray.c8qb14)={vdd}
.ic v(xarray.c8q15)={vdd} v(xarray.c8qb15)={0}
.ic v(xarray.c9q0)={vdd} v(xarray.c9qb0)={0}
.ic v(xarray.c9q1)={0} v(xarray.c9qb1)={vdd}
.ic v(xarray.c9q2)={vdd} v(xarray.c9qb2)={0}
.ic v(xarray.c9q3)={0} v(xarray.c9qb3)={vdd}
.ic v(xarray.c9q4)={vdd} v(xarray.c9qb4)={0}
.ic v(xarray.c9q5)={0} v(xarray.c9qb5)={vdd}
.ic v(xarray.c9q6)={vdd} v(xarray.c9qb6)={0}
.ic v(xarray.c9q7)={0} v(xarray.c9qb7)={vdd}
.ic v(xarray.c9q8)={vdd} v(xarray.c9qb8)={0}
.ic v(xarray.c9q9)={0} v(xarray.c9qb9)={vdd}
.ic v(xarray.c9q10)={vdd} v(xarray.c9qb10)={0}
.ic v(xarray.c9q11)={0} v(xarray.c9qb11)={vdd}
.ic v(xarray.c9q12)={vdd} v(xarray.c9qb12)={0}
.ic v(xarray.c9q13)={0} v(xarray.c9qb13)={vdd}
.ic v(xarray.c9q14)={vdd} v(xarray.c9qb14)={0}
.ic v(xarray.c9q15)={0} v(xarray.c9qb15)={vdd}
.ic v(xarray.c10q0)={0} v(xarray.c10qb0)={vdd}
.ic v(xarray.c10q1)={vdd} v(xarray.c10qb1)={0}
.ic v(xarray.c10q2)={0} v(xarray.c10qb2)={vdd}
.ic v(xarray.c10q3)={vdd} v(xarray.c10qb3)={0}
.ic v(xarray.c10q4)={0} v(xarray.c10qb4)={vdd}
.ic v(xarray.c10q5)={vdd} v(xarray.c10qb5)={0}
.ic v(xarray.c10q6)={0} v(xarray.c10qb6)={vdd}
.ic v(xarray.c10q7)={vdd} v(xarray.c10qb7)={0}
.ic v(xarray.c10q8)={0} v(xarray.c10qb8)={vdd}
.ic v(xarray.c10q9)={vdd} v(xarray.c10qb9)={0}
.ic v(xarray.c10q10)={0} v(xarray.c10qb10)={vdd}
.ic v(xarray.c10q11)={vdd} v(xarray.c10qb11)={0}
.ic v(xarray.c10q12)={0} v(xarray.c10qb12)={vdd}
.ic v(xarray.c10q13)={vdd} v(xarray.c10qb13)={0}
.ic v(xarray.c10q14)={0} v(xarray.c10qb14)={vdd}
.ic v(xarray.c10q15)={vdd} v(xarray.c10qb15)={0}
.ic v(xarray.c11q0)={vdd} v(xarray.c11qb0)={0}
.ic v(xarray.c11q1)={0} v(xarray.c11qb1)={vdd}
.ic v(xarray.c11q2)={vdd} v(xarray.c11qb2)={0}
.ic v(xarray.c11q3)={0} v(xarray.c11qb3)={vdd}
.ic v(xarray.c11q4)={vdd} v(xarray.c11qb4)={0}
.ic v(xarray.c11q5)={0} v(xarray.c11qb5)={vdd}
.ic v(xarray.c11q6)={vdd} v(xarray.c11qb6)={0}
.ic v(xarray.c11q7)={0} v(xarray.c11qb7)={vdd}
.ic v(xarray.c11q8)={vdd} v(xarray.c11qb8)={0}
.ic v(xarray.c11q9)={0} v(xarray.c11qb9)={vdd}
.ic v(xarray.c11q10)={vdd} v(xarray.c11qb10)={0}
.ic v(xarray.c11q11)={0} v(xarray.c11qb11)={vdd}
.ic v(xarray.c11q12)={vdd} v(xarray.c11qb12)={0}
.ic v(xarray.c11q13)={0} v(xarray.c11qb13)={vdd}
.ic v(xarray.c11q14)={vdd} v(xarray.c11qb14)={0}
.ic v(xarray.c11q15)={0} v(xarray.c11qb15)={vdd}
.ic v(xarray.c12q0)={0} v(xarray.c12qb0)={vdd}
.ic v(xarray.c12q1)={vdd} v(xarray.c12qb1)={0}
.ic v(xarray.c12q2)={0} v(xarray.c12qb2)={vdd}
.ic v(xarray.c12q3)={vdd} v(xarray.c12qb3)={0}
.ic v(xarray.c12q4)={0} v(xarray.c12qb4)={vdd}
.ic v(xarray.c12q5)={vdd} v(xarray.c12qb5)={0}
.ic v(xarray.c12q6)={0} v(xarray.c12qb6)={vdd}
.ic v(xarray.c12q7)={vdd} v(xarray.c12qb7)={0}
.ic v(xarray.c12q8)={0} v(xarray.c12qb8)={vdd}
.ic v(xarray.c12q9)={vdd} v(xarray.c12qb9)={0}
.ic v(xarray.c12q10)={0} v(xarray.c12qb10)={vdd}
.ic v(xarray.c12q11)={vdd} v(xarray.c12qb11)={0}
.ic v(xarray.c12q12)={0} v(xarray.c12qb12)={vdd}
.ic v(xarray.c12q13)={vdd} v(xarray.c12qb13)={0}
.ic v(xarray.c12q14)={0} v(xarray.c12qb14)={vdd}
.ic v(xarray.c12q15)={vdd} v(xarray.c12qb15)={0}
.ic v(xarray.c13q0)={vdd} v(xarray.c13qb0)={0}
.ic v(xarray.c13q1)={0} v(xarray.c13qb1)={vdd}
.ic v(xarray.c13q2)={vdd} v(xarray.c13qb2)={0}
.ic v(xarray.c13q3)={0} v(xarray.c13qb3)={vdd}
.ic v(xarray.c13q4)={vdd} v(xarray.c13qb4)={0}
.ic v(xarray.c13q5)={0} v(xarray.c13qb5)={vdd}
.ic v(xarray.c13q6)={vdd} v(xarray.c13qb6)={0}
.ic v(xarray.c13q7)={0} v(xarray.c13qb7)={vdd}
.ic v(xarray.c13q8)={vdd} v(xarray.c13qb8)={0}
.ic v(xarray.c13q9)={0} v(xarray.c13qb9)={vdd}
.ic v(xarray.c13q10)={vdd} v(xarray.c13qb10)={0}
.ic v(xarray.c13q11)={0} v(xarray.c13qb11)={vdd}
.ic v(xarray.c13q12)={vdd} v(xarray.c13qb12)={0}
.ic v(xarray.c13q13)={0} v(xarray.c13qb13)={vdd}
.ic v(xarray.c13q14)={vdd} v(xarray.c13qb14)={0}
.ic v(xarray.c13q15)={0} v(xarray.c13qb15)={vdd}
.ic v(xarray.c14q0)={0} v(xarray.c14qb0)={vdd}
.ic v(xarray.c14q1)={vdd} v(xarray.c14qb1)={0}
.ic v(xarray.c14q2)={0} v(xarray.c14qb2)={vdd}
.ic v(xarray.c14q3)={vdd} v(xarray.c14qb3)={0}
.ic v(xarray.c14q4)={0} v(xarray.c14qb4)={vdd}
.ic v(xarray.c14q5)={vdd} v(xarray.c14qb5)={0}
.ic v(xarray.c14q6)={0} v(xarray.c14qb6)={vdd}
.ic v(xarray.c14q7)={vdd} v(xarray.c14qb7)={0}
.ic v(xarray.c14q8)={0} v(xarray.c14qb8)={vdd}
.ic v(xarray.c14q9)={vdd} v(xarray.c14qb9)={0}
.ic v(xarray.c14q10)={0} v(xarray.c14qb10)={vdd}
.ic v(xarray.c14q11)={vdd} v(xarray.c14qb11)={0}
.ic v(xarray.c14q12)={0} v(xarray.c14qb12)={vdd}
.ic v(xarray.c14q13)={vdd} v(xarray.c14qb13)={0}
.ic v(xarray.c14q14)={0} v(xarray.c14qb14)={vdd}
.ic v(xarray.c14q15)={vdd} v(xarray.c14qb15)={0}
.ic v(xarray.c15q0)={vdd} v(xarray.c15qb0)={0}
.ic v(xarray.c15q1)={0} v(xarray.c15qb1)={vdd}
.ic v(xarray.c15q2)={vdd} v(xarray.c15qb2)={0}
.ic v(xarray.c15q3)={0} v(xarray.c15qb3)={vdd}
.ic v(xarray.c15q4)={vdd} v(xarray.c15qb4)={0}
.ic v(xarray.c15q5)={0} v(xarray.c15qb5)={vdd}
.ic v(xarray.c15q6)={vdd} v(xarray.c15qb6)={0}
.ic v(xarray.c15q7)={0} v(xarray.c15qb7)={vdd}
.ic v(xarray.c15q8)={vdd} v(xarray.c15qb8)={0}
.ic v(xarray.c15q9)={0} v(xarray.c15qb9)={vdd}
.ic v(xarray.c15q10)={vdd} v(xarray.c15qb10)={0}
.ic v(xarray.c15q11)={0} v(xarray.c15qb11)={vdd}
.ic v(xarray.c15q12)={vdd} v(xarray.c15qb12)={0}
.ic v(xarray.c15q13)={0} v(xarray.c15qb13)={vdd}
.ic v(xarray.c15q14)={vdd} v(xarray.c15qb14)={0}
.ic v(xarray.c15q15)={0} v(xarray.c15qb15)={vdd}
.ic v(xarray.rq0)={0} v(xarray.rqb0)={vdd}
.ic v(xarray.rq1)={0} v(xarray.rqb1)={vdd}
.ic v(xarray.rq2)={0} v(xarray.rqb2)={vdd}
.ic v(xarray.rq3)={0} v(xarray.rqb3)={vdd}
.ic v(xarray.rq4)={0} v(xarray.rqb4)={vdd}
.ic v(xarray.rq5)={0} v(xarray.rqb5)={vdd}
.ic v(xarray.rq6)={0} v(xarray.rqb6)={vdd}
.ic v(xarray.rq7)={0} v(xarray.rqb7)={vdd}
.ic v(xarray.rq8)={0} v(xarray.rqb8)={vdd}
.ic v(xarray.rq9)={0} v(xarray.rqb9)={vdd}
.ic v(xarray.rq10)={0} v(xarray.rqb10)={vdd}
.ic v(xarray.rq11)={0} v(xarray.rqb11)={vdd}
.ic v(xarray.rq12)={0} v(xarray.rqb12)={vdd}
.ic v(xarray.rq13)={0} v(xarray.rqb13)={vdd}
.ic v(xarray.rq14)={0} v(xarray.rqb14)={vdd}
.ic v(xarray.rq15)={0} v(xarray.rqb15)={vdd}
