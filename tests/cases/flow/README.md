Reports in the form that the stock flow writes them, cut down to the lines that the flow bench reads. The figures are those of a run on `asaro_ctrl`, except that one hold path was moved to the slow corner so that the paths' corners differ.
