# Statement cut short inside a brace

set rings {
    ring_clean sub
    stretch_at {sub
