* TRIM BITS OF A CODE
.param b4='floor(code/16)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b0='code-2*floor(code/2)'
