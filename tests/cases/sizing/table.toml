[width]
