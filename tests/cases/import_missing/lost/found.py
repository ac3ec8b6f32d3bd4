from lost.gone import anything
