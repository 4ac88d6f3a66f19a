* klu: the extracted integ2 makes the matrix dense enough that it solves 1.5 times faster than the default
.options klu num_threads=1 cshunt=1e-16 method=gear reltol=5e-4 abstol=1e-10 vntol=1e-5
