.ic v(a)=0
