# Front end layout: the lv PMOS PCell draws each finger twice

The first probe of an sg13_lv_pmos with ng=8 extracted with its drain and source shorted. The kit's pmos PCell draws every source and drain strip of Metal1 twice, one shape over the other, while nmos, nmosHV and pmosHV draw each once. The script took the strips as they came and alternated source and drain over the list, so every finger was given both a source and a drain connection.

The script now merges identical shapes before it combs the fingers, and LVS matches every MOS of the block.
