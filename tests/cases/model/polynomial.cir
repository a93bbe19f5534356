* polynomial block with fifth- and seventh-order terms
* y = x - 4/3 x^3 / X^2 + 20 x^5 / X^4 - 200 x^7 / X^6 of the source EMF x,
* with X, the intercept amplitude, set by the test. Powers are written as
* products, because ngspice takes v^3 of a negative v as |v|^3.
.param emf=0 intercept_v=1
.param c3={-4/3/intercept_v**2} c5={20/intercept_v**4} c7={-200/intercept_v**6}
Vsource src 0 dc 0 ac 1 sin(0 {emf} 2.44e9)
Bpoly out 0 v = v(src)*(1 + v(src)*v(src)*(c3 + v(src)*v(src)*(c5 + v(src)*v(src)*c7)))
Rload out 0 1k
