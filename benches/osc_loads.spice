* Converter output loads for benches without the output buffers

* one buffer input and its wire each
.param cbuf=12f
cbuf0 c0 0 {cbuf}
cbuf1 c1 0 {cbuf}
cbuf2 c2 0 {cbuf}
cbuf3 c3 0 {cbuf}
cbuf4 c4 0 {cbuf}
cbuf5 c5 0 {cbuf}
cbuf6 c6 0 {cbuf}
cbuf7 c7 0 {cbuf}
