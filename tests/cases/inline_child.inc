* inlined child
rchild a b 1k
.include deeper.inc
