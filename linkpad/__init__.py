"""linkpad: pad-ring cells for IHP SG13G2, drawn from one rule table."""
