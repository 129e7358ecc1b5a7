* typed by benches/make_preset.py; edit the script, not this file
* array at the inverse of the pattern that a bench writes first, so every write flips its cells
* (pattern 0: the checkerboard of 0x5555 on even rows)
.ic v(xcore.xarray.c0q0)={vdd*pattern} v(xcore.xarray.c0qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q1)={vdd*(1-pattern)} v(xcore.xarray.c0qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q2)={vdd*pattern} v(xcore.xarray.c0qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q3)={vdd*(1-pattern)} v(xcore.xarray.c0qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q4)={vdd*pattern} v(xcore.xarray.c0qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q5)={vdd*(1-pattern)} v(xcore.xarray.c0qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q6)={vdd*pattern} v(xcore.xarray.c0qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q7)={vdd*(1-pattern)} v(xcore.xarray.c0qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q8)={vdd*pattern} v(xcore.xarray.c0qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q9)={vdd*(1-pattern)} v(xcore.xarray.c0qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q10)={vdd*pattern} v(xcore.xarray.c0qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q11)={vdd*(1-pattern)} v(xcore.xarray.c0qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q12)={vdd*pattern} v(xcore.xarray.c0qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q13)={vdd*(1-pattern)} v(xcore.xarray.c0qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c0q14)={vdd*pattern} v(xcore.xarray.c0qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c0q15)={vdd*(1-pattern)} v(xcore.xarray.c0qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q0)={vdd*(1-pattern)} v(xcore.xarray.c1qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q1)={vdd*pattern} v(xcore.xarray.c1qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q2)={vdd*(1-pattern)} v(xcore.xarray.c1qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q3)={vdd*pattern} v(xcore.xarray.c1qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q4)={vdd*(1-pattern)} v(xcore.xarray.c1qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q5)={vdd*pattern} v(xcore.xarray.c1qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q6)={vdd*(1-pattern)} v(xcore.xarray.c1qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q7)={vdd*pattern} v(xcore.xarray.c1qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q8)={vdd*(1-pattern)} v(xcore.xarray.c1qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q9)={vdd*pattern} v(xcore.xarray.c1qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q10)={vdd*(1-pattern)} v(xcore.xarray.c1qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q11)={vdd*pattern} v(xcore.xarray.c1qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q12)={vdd*(1-pattern)} v(xcore.xarray.c1qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q13)={vdd*pattern} v(xcore.xarray.c1qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c1q14)={vdd*(1-pattern)} v(xcore.xarray.c1qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c1q15)={vdd*pattern} v(xcore.xarray.c1qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q0)={vdd*pattern} v(xcore.xarray.c2qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q1)={vdd*(1-pattern)} v(xcore.xarray.c2qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q2)={vdd*pattern} v(xcore.xarray.c2qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q3)={vdd*(1-pattern)} v(xcore.xarray.c2qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q4)={vdd*pattern} v(xcore.xarray.c2qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q5)={vdd*(1-pattern)} v(xcore.xarray.c2qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q6)={vdd*pattern} v(xcore.xarray.c2qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q7)={vdd*(1-pattern)} v(xcore.xarray.c2qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q8)={vdd*pattern} v(xcore.xarray.c2qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q9)={vdd*(1-pattern)} v(xcore.xarray.c2qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q10)={vdd*pattern} v(xcore.xarray.c2qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q11)={vdd*(1-pattern)} v(xcore.xarray.c2qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q12)={vdd*pattern} v(xcore.xarray.c2qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q13)={vdd*(1-pattern)} v(xcore.xarray.c2qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c2q14)={vdd*pattern} v(xcore.xarray.c2qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c2q15)={vdd*(1-pattern)} v(xcore.xarray.c2qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q0)={vdd*(1-pattern)} v(xcore.xarray.c3qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q1)={vdd*pattern} v(xcore.xarray.c3qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q2)={vdd*(1-pattern)} v(xcore.xarray.c3qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q3)={vdd*pattern} v(xcore.xarray.c3qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q4)={vdd*(1-pattern)} v(xcore.xarray.c3qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q5)={vdd*pattern} v(xcore.xarray.c3qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q6)={vdd*(1-pattern)} v(xcore.xarray.c3qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q7)={vdd*pattern} v(xcore.xarray.c3qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q8)={vdd*(1-pattern)} v(xcore.xarray.c3qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q9)={vdd*pattern} v(xcore.xarray.c3qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q10)={vdd*(1-pattern)} v(xcore.xarray.c3qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q11)={vdd*pattern} v(xcore.xarray.c3qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q12)={vdd*(1-pattern)} v(xcore.xarray.c3qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q13)={vdd*pattern} v(xcore.xarray.c3qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c3q14)={vdd*(1-pattern)} v(xcore.xarray.c3qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c3q15)={vdd*pattern} v(xcore.xarray.c3qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q0)={vdd*pattern} v(xcore.xarray.c4qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q1)={vdd*(1-pattern)} v(xcore.xarray.c4qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q2)={vdd*pattern} v(xcore.xarray.c4qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q3)={vdd*(1-pattern)} v(xcore.xarray.c4qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q4)={vdd*pattern} v(xcore.xarray.c4qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q5)={vdd*(1-pattern)} v(xcore.xarray.c4qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q6)={vdd*pattern} v(xcore.xarray.c4qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q7)={vdd*(1-pattern)} v(xcore.xarray.c4qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q8)={vdd*pattern} v(xcore.xarray.c4qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q9)={vdd*(1-pattern)} v(xcore.xarray.c4qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q10)={vdd*pattern} v(xcore.xarray.c4qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q11)={vdd*(1-pattern)} v(xcore.xarray.c4qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q12)={vdd*pattern} v(xcore.xarray.c4qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q13)={vdd*(1-pattern)} v(xcore.xarray.c4qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c4q14)={vdd*pattern} v(xcore.xarray.c4qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c4q15)={vdd*(1-pattern)} v(xcore.xarray.c4qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q0)={vdd*(1-pattern)} v(xcore.xarray.c5qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q1)={vdd*pattern} v(xcore.xarray.c5qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q2)={vdd*(1-pattern)} v(xcore.xarray.c5qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q3)={vdd*pattern} v(xcore.xarray.c5qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q4)={vdd*(1-pattern)} v(xcore.xarray.c5qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q5)={vdd*pattern} v(xcore.xarray.c5qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q6)={vdd*(1-pattern)} v(xcore.xarray.c5qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q7)={vdd*pattern} v(xcore.xarray.c5qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q8)={vdd*(1-pattern)} v(xcore.xarray.c5qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q9)={vdd*pattern} v(xcore.xarray.c5qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q10)={vdd*(1-pattern)} v(xcore.xarray.c5qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q11)={vdd*pattern} v(xcore.xarray.c5qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q12)={vdd*(1-pattern)} v(xcore.xarray.c5qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q13)={vdd*pattern} v(xcore.xarray.c5qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c5q14)={vdd*(1-pattern)} v(xcore.xarray.c5qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c5q15)={vdd*pattern} v(xcore.xarray.c5qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q0)={vdd*pattern} v(xcore.xarray.c6qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q1)={vdd*(1-pattern)} v(xcore.xarray.c6qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q2)={vdd*pattern} v(xcore.xarray.c6qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q3)={vdd*(1-pattern)} v(xcore.xarray.c6qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q4)={vdd*pattern} v(xcore.xarray.c6qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q5)={vdd*(1-pattern)} v(xcore.xarray.c6qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q6)={vdd*pattern} v(xcore.xarray.c6qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q7)={vdd*(1-pattern)} v(xcore.xarray.c6qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q8)={vdd*pattern} v(xcore.xarray.c6qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q9)={vdd*(1-pattern)} v(xcore.xarray.c6qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q10)={vdd*pattern} v(xcore.xarray.c6qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q11)={vdd*(1-pattern)} v(xcore.xarray.c6qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q12)={vdd*pattern} v(xcore.xarray.c6qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q13)={vdd*(1-pattern)} v(xcore.xarray.c6qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c6q14)={vdd*pattern} v(xcore.xarray.c6qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c6q15)={vdd*(1-pattern)} v(xcore.xarray.c6qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q0)={vdd*(1-pattern)} v(xcore.xarray.c7qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q1)={vdd*pattern} v(xcore.xarray.c7qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q2)={vdd*(1-pattern)} v(xcore.xarray.c7qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q3)={vdd*pattern} v(xcore.xarray.c7qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q4)={vdd*(1-pattern)} v(xcore.xarray.c7qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q5)={vdd*pattern} v(xcore.xarray.c7qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q6)={vdd*(1-pattern)} v(xcore.xarray.c7qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q7)={vdd*pattern} v(xcore.xarray.c7qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q8)={vdd*(1-pattern)} v(xcore.xarray.c7qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q9)={vdd*pattern} v(xcore.xarray.c7qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q10)={vdd*(1-pattern)} v(xcore.xarray.c7qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q11)={vdd*pattern} v(xcore.xarray.c7qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q12)={vdd*(1-pattern)} v(xcore.xarray.c7qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q13)={vdd*pattern} v(xcore.xarray.c7qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c7q14)={vdd*(1-pattern)} v(xcore.xarray.c7qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c7q15)={vdd*pattern} v(xcore.xarray.c7qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q0)={vdd*pattern} v(xcore.xarray.c8qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q1)={vdd*(1-pattern)} v(xcore.xarray.c8qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q2)={vdd*pattern} v(xcore.xarray.c8qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q3)={vdd*(1-pattern)} v(xcore.xarray.c8qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q4)={vdd*pattern} v(xcore.xarray.c8qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q5)={vdd*(1-pattern)} v(xcore.xarray.c8qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q6)={vdd*pattern} v(xcore.xarray.c8qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q7)={vdd*(1-pattern)} v(xcore.xarray.c8qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q8)={vdd*pattern} v(xcore.xarray.c8qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q9)={vdd*(1-pattern)} v(xcore.xarray.c8qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q10)={vdd*pattern} v(xcore.xarray.c8qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q11)={vdd*(1-pattern)} v(xcore.xarray.c8qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q12)={vdd*pattern} v(xcore.xarray.c8qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q13)={vdd*(1-pattern)} v(xcore.xarray.c8qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c8q14)={vdd*pattern} v(xcore.xarray.c8qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c8q15)={vdd*(1-pattern)} v(xcore.xarray.c8qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q0)={vdd*(1-pattern)} v(xcore.xarray.c9qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q1)={vdd*pattern} v(xcore.xarray.c9qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q2)={vdd*(1-pattern)} v(xcore.xarray.c9qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q3)={vdd*pattern} v(xcore.xarray.c9qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q4)={vdd*(1-pattern)} v(xcore.xarray.c9qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q5)={vdd*pattern} v(xcore.xarray.c9qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q6)={vdd*(1-pattern)} v(xcore.xarray.c9qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q7)={vdd*pattern} v(xcore.xarray.c9qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q8)={vdd*(1-pattern)} v(xcore.xarray.c9qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q9)={vdd*pattern} v(xcore.xarray.c9qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q10)={vdd*(1-pattern)} v(xcore.xarray.c9qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q11)={vdd*pattern} v(xcore.xarray.c9qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q12)={vdd*(1-pattern)} v(xcore.xarray.c9qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q13)={vdd*pattern} v(xcore.xarray.c9qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c9q14)={vdd*(1-pattern)} v(xcore.xarray.c9qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c9q15)={vdd*pattern} v(xcore.xarray.c9qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q0)={vdd*pattern} v(xcore.xarray.c10qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q1)={vdd*(1-pattern)} v(xcore.xarray.c10qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q2)={vdd*pattern} v(xcore.xarray.c10qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q3)={vdd*(1-pattern)} v(xcore.xarray.c10qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q4)={vdd*pattern} v(xcore.xarray.c10qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q5)={vdd*(1-pattern)} v(xcore.xarray.c10qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q6)={vdd*pattern} v(xcore.xarray.c10qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q7)={vdd*(1-pattern)} v(xcore.xarray.c10qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q8)={vdd*pattern} v(xcore.xarray.c10qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q9)={vdd*(1-pattern)} v(xcore.xarray.c10qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q10)={vdd*pattern} v(xcore.xarray.c10qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q11)={vdd*(1-pattern)} v(xcore.xarray.c10qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q12)={vdd*pattern} v(xcore.xarray.c10qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q13)={vdd*(1-pattern)} v(xcore.xarray.c10qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c10q14)={vdd*pattern} v(xcore.xarray.c10qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c10q15)={vdd*(1-pattern)} v(xcore.xarray.c10qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q0)={vdd*(1-pattern)} v(xcore.xarray.c11qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q1)={vdd*pattern} v(xcore.xarray.c11qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q2)={vdd*(1-pattern)} v(xcore.xarray.c11qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q3)={vdd*pattern} v(xcore.xarray.c11qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q4)={vdd*(1-pattern)} v(xcore.xarray.c11qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q5)={vdd*pattern} v(xcore.xarray.c11qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q6)={vdd*(1-pattern)} v(xcore.xarray.c11qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q7)={vdd*pattern} v(xcore.xarray.c11qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q8)={vdd*(1-pattern)} v(xcore.xarray.c11qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q9)={vdd*pattern} v(xcore.xarray.c11qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q10)={vdd*(1-pattern)} v(xcore.xarray.c11qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q11)={vdd*pattern} v(xcore.xarray.c11qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q12)={vdd*(1-pattern)} v(xcore.xarray.c11qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q13)={vdd*pattern} v(xcore.xarray.c11qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c11q14)={vdd*(1-pattern)} v(xcore.xarray.c11qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c11q15)={vdd*pattern} v(xcore.xarray.c11qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q0)={vdd*pattern} v(xcore.xarray.c12qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q1)={vdd*(1-pattern)} v(xcore.xarray.c12qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q2)={vdd*pattern} v(xcore.xarray.c12qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q3)={vdd*(1-pattern)} v(xcore.xarray.c12qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q4)={vdd*pattern} v(xcore.xarray.c12qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q5)={vdd*(1-pattern)} v(xcore.xarray.c12qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q6)={vdd*pattern} v(xcore.xarray.c12qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q7)={vdd*(1-pattern)} v(xcore.xarray.c12qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q8)={vdd*pattern} v(xcore.xarray.c12qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q9)={vdd*(1-pattern)} v(xcore.xarray.c12qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q10)={vdd*pattern} v(xcore.xarray.c12qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q11)={vdd*(1-pattern)} v(xcore.xarray.c12qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q12)={vdd*pattern} v(xcore.xarray.c12qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q13)={vdd*(1-pattern)} v(xcore.xarray.c12qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c12q14)={vdd*pattern} v(xcore.xarray.c12qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c12q15)={vdd*(1-pattern)} v(xcore.xarray.c12qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q0)={vdd*(1-pattern)} v(xcore.xarray.c13qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q1)={vdd*pattern} v(xcore.xarray.c13qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q2)={vdd*(1-pattern)} v(xcore.xarray.c13qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q3)={vdd*pattern} v(xcore.xarray.c13qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q4)={vdd*(1-pattern)} v(xcore.xarray.c13qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q5)={vdd*pattern} v(xcore.xarray.c13qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q6)={vdd*(1-pattern)} v(xcore.xarray.c13qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q7)={vdd*pattern} v(xcore.xarray.c13qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q8)={vdd*(1-pattern)} v(xcore.xarray.c13qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q9)={vdd*pattern} v(xcore.xarray.c13qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q10)={vdd*(1-pattern)} v(xcore.xarray.c13qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q11)={vdd*pattern} v(xcore.xarray.c13qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q12)={vdd*(1-pattern)} v(xcore.xarray.c13qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q13)={vdd*pattern} v(xcore.xarray.c13qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c13q14)={vdd*(1-pattern)} v(xcore.xarray.c13qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c13q15)={vdd*pattern} v(xcore.xarray.c13qb15)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q0)={vdd*pattern} v(xcore.xarray.c14qb0)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q1)={vdd*(1-pattern)} v(xcore.xarray.c14qb1)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q2)={vdd*pattern} v(xcore.xarray.c14qb2)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q3)={vdd*(1-pattern)} v(xcore.xarray.c14qb3)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q4)={vdd*pattern} v(xcore.xarray.c14qb4)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q5)={vdd*(1-pattern)} v(xcore.xarray.c14qb5)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q6)={vdd*pattern} v(xcore.xarray.c14qb6)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q7)={vdd*(1-pattern)} v(xcore.xarray.c14qb7)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q8)={vdd*pattern} v(xcore.xarray.c14qb8)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q9)={vdd*(1-pattern)} v(xcore.xarray.c14qb9)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q10)={vdd*pattern} v(xcore.xarray.c14qb10)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q11)={vdd*(1-pattern)} v(xcore.xarray.c14qb11)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q12)={vdd*pattern} v(xcore.xarray.c14qb12)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q13)={vdd*(1-pattern)} v(xcore.xarray.c14qb13)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c14q14)={vdd*pattern} v(xcore.xarray.c14qb14)={vdd*(1-pattern)}
.ic v(xcore.xarray.c14q15)={vdd*(1-pattern)} v(xcore.xarray.c14qb15)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q0)={vdd*(1-pattern)} v(xcore.xarray.c15qb0)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q1)={vdd*pattern} v(xcore.xarray.c15qb1)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q2)={vdd*(1-pattern)} v(xcore.xarray.c15qb2)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q3)={vdd*pattern} v(xcore.xarray.c15qb3)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q4)={vdd*(1-pattern)} v(xcore.xarray.c15qb4)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q5)={vdd*pattern} v(xcore.xarray.c15qb5)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q6)={vdd*(1-pattern)} v(xcore.xarray.c15qb6)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q7)={vdd*pattern} v(xcore.xarray.c15qb7)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q8)={vdd*(1-pattern)} v(xcore.xarray.c15qb8)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q9)={vdd*pattern} v(xcore.xarray.c15qb9)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q10)={vdd*(1-pattern)} v(xcore.xarray.c15qb10)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q11)={vdd*pattern} v(xcore.xarray.c15qb11)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q12)={vdd*(1-pattern)} v(xcore.xarray.c15qb12)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q13)={vdd*pattern} v(xcore.xarray.c15qb13)={vdd*(1-pattern)}
.ic v(xcore.xarray.c15q14)={vdd*(1-pattern)} v(xcore.xarray.c15qb14)={vdd*(1-(1-pattern))}
.ic v(xcore.xarray.c15q15)={vdd*pattern} v(xcore.xarray.c15qb15)={vdd*(1-pattern)}
* switched replica cells at replica_start, 1 unless a run sets it, so the dummy driver
* must overwrite them
.ic v(xcore.xarray.rq0)={vdd*replica_start} v(xcore.xarray.rqb0)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq1)={vdd*replica_start} v(xcore.xarray.rqb1)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq2)={vdd*replica_start} v(xcore.xarray.rqb2)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq3)={vdd*replica_start} v(xcore.xarray.rqb3)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq4)={vdd*replica_start} v(xcore.xarray.rqb4)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq5)={vdd*replica_start} v(xcore.xarray.rqb5)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq6)={vdd*replica_start} v(xcore.xarray.rqb6)={vdd*(1-replica_start)}
.ic v(xcore.xarray.rq7)={vdd*replica_start} v(xcore.xarray.rqb7)={vdd*(1-replica_start)}
