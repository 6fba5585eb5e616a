KEPT = (0, 15)      # row addresses that the trimmed tile draws: the row next to the DL loads and the far one
