magic
tech nokit
magscale 1 2
timestamp 0
<< end >>
