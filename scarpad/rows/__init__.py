# ----------------------------------------------------------------------------
# rows    row cells of the scarpad_hv site
# ----------------------------------------------------------------------------

from scarpad.rows.hbuf import draw_hbuf_x4
from scarpad.rows.hdff import draw_hdff_x1
from scarpad.rows.hend import draw_hend
from scarpad.rows.hfill import FILL_SITES, fill_drawer
from scarpad.rows.hinv import draw_hinv_x2
from scarpad.rows.htap import draw_htap
from scarpad.rows.htie import draw_htie

ROW_CELLS = {
    "hinv_x2": draw_hinv_x2,
    "htap": draw_htap,
    "hend": draw_hend,
    "hdff_x1": draw_hdff_x1,
    "hbuf_x4": draw_hbuf_x4,
    "htie": draw_htie,
    **{f"hfill_{sites}": fill_drawer(sites) for sites in FILL_SITES},
}
