khaki-band f0 and peak gain at every code of both ranges
