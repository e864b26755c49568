// ---------------------------------------------------------------------------
// table.rs               Two-axis look-up table, bilinear inside its grid
// ---------------------------------------------------------------------------

use crate::{fail, Result};

/// values[i][j] at (x[i], y[j])
#[derive(Clone, Debug, PartialEq)]
pub struct Table2 {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.is_empty() {
        fail!("axis {name} is empty");
    }
    if axis.iter().any(|v| !v.is_finite()) {
        fail!("axis {name} holds a value that is not finite");
    }
    if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        fail!("axis {name} is not strictly increasing");
    }
    Ok(())
}

/// lower index and upper weight
fn locate(name: &str, axis: &[f64], point: f64) -> Result<(usize, f64)> {
    if !point.is_finite() {
        fail!("{name} = {point} is not a finite point");
    }
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if point < first || point > last {
        fail!("{name} = {point:e} lies outside the grid {first:e} to {last:e}");
    }
    if axis.len() == 1 {
        // one-point axis, own point only
        return Ok((0, 0.0));
    }
    let upper = axis.partition_point(|&v| v < point).clamp(1, axis.len() - 1);
    let lower = upper - 1;
    Ok((lower, (point - axis[lower]) / (axis[upper] - axis[lower])))
}

impl Table2 {
    pub fn new(x: Vec<f64>, y: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table2> {
        check_axis("x", &x)?;
        check_axis("y", &y)?;
        if values.len() != x.len() || values.iter().any(|row| row.len() != y.len()) {
            fail!("value grid is not {} by {}", x.len(), y.len());
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            fail!("value grid holds a value that is not finite");
        }
        Ok(Table2 { x, y, values })
    }

    /// bilinear, inside the grid only
    pub fn at(&self, x: f64, y: f64) -> Result<f64> {
        let (i, u) = locate("x", &self.x, x)?;
        let (j, w) = locate("y", &self.y, y)?;
        let i1 = (i + 1).min(self.x.len() - 1);
        let j1 = (j + 1).min(self.y.len() - 1);
        let v = &self.values;
        Ok((1.0 - u) * (1.0 - w) * v[i][j] + u * (1.0 - w) * v[i1][j] + (1.0 - u) * w * v[i][j1] + u * w * v[i1][j1])
    }

    /// CSV rows by x point
    pub fn to_csv(&self, x_name: &str, y_name: &str, value_name: &str) -> String {
        let mut text = format!("# {value_name} over {x_name} (rows) and {y_name} (columns)\n{x_name}");
        for y in &self.y {
            text += &format!(",{y:e}");
        }
        text.push('\n');
        for (x, row) in self.x.iter().zip(&self.values) {
            text += &format!("{x:e}");
            for v in row {
                text += &format!(",{v:e}");
            }
            text.push('\n');
        }
        text
    }

    /// values along x at one y
    pub fn column_at(&self, y: f64) -> Result<Vec<f64>> {
        self.x.iter().map(|&x| self.at(x, y)).collect()
    }

    /// The CSV of `to_csv` read back, with its names as given; a line out of
    /// that form fails naming its number.
    pub fn from_csv(text: &str, x_name: &str, y_name: &str, value_name: &str) -> Result<Table2> {
        let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line));
        let title = format!("# {value_name} over {x_name} (rows) and {y_name} (columns)");
        match lines.next() {
            Some((_, line)) if line == title => {}
            Some((_, line)) => fail!("line 1 is {line:?}, not {title:?}"),
            None => fail!("the table is empty"),
        }
        let Some((_, axis)) = lines.next() else { fail!("line 2, the {y_name} axis, is missing") };
        let mut fields = axis.split(',');
        if fields.next() != Some(x_name) {
            fail!("line 2 does not start with {x_name}");
        }
        let y = fields.map(|field| csv_number(field, 2)).collect::<Result<Vec<f64>>>()?;

        // one row an x point
        let (mut x, mut values) = (Vec::new(), Vec::new());
        for (number, line) in lines {
            let row = line.split(',').map(|field| csv_number(field, number)).collect::<Result<Vec<f64>>>()?;
            if row.len() != y.len() + 1 {
                fail!("line {number} holds {} values, {} expected", row.len(), y.len() + 1);
            }
            x.push(row[0]);
            values.push(row[1..].to_vec());
        }
        if x.is_empty() {
            fail!("the table has no rows");
        }
        Table2::new(x, y, values)
    }
}

/// one finite CSV field
fn csv_number(field: &str, line: usize) -> Result<f64> {
    match field.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("line {line}: {field:?} is not a finite number"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners 1, 2, 4 and 8 at (0,0), (0,10), (2,0), (2,10), plus a third x point
    fn table() -> Table2 {
        Table2::new(vec![0.0, 2.0, 3.0], vec![0.0, 10.0], vec![vec![1.0, 2.0], vec![4.0, 8.0], vec![5.0, 11.0]]).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    #[test]
    fn grid_points() {
        let t = table();
        assert!(close(t.at(0.0, 0.0).unwrap(), 1.0));
        assert!(close(t.at(2.0, 10.0).unwrap(), 8.0));
        assert!(close(t.at(3.0, 10.0).unwrap(), 11.0));
    }

    #[test]
    fn off_grid_in_x() {
        // halfway between 1 and 4 at y = 0
        assert!(close(table().at(1.0, 0.0).unwrap(), 2.5));
    }

    #[test]
    fn off_grid_in_y() {
        // 0.3 of the way from 4 to 8 at x = 2
        assert!(close(table().at(2.0, 3.0).unwrap(), 5.2));
    }

    #[test]
    fn off_grid_in_both() {
        // (0.5, 2.5): 0.75*0.75*1 + 0.25*0.75*4 + 0.75*0.25*2 + 0.25*0.25*8 = 2.1875
        assert!(close(table().at(0.5, 2.5).unwrap(), 2.1875));
    }

    #[test]
    fn last_interval_of_each_axis() {
        // x in (2, 3), y in (0, 10): u = 0.5, w = 0.8
        // 0.5*0.2*4 + 0.5*0.2*5 + 0.5*0.8*8 + 0.5*0.8*11 = 8.5
        assert!(close(table().at(2.5, 8.0).unwrap(), 8.5));
    }

    #[test]
    fn refuses_points_outside() {
        let t = table();
        assert!(t.at(-1e-9, 0.0).is_err());
        assert!(t.at(3.0 + 1e-9, 0.0).is_err());
        assert!(t.at(1.0, 10.0 + 1e-9).is_err());
        assert!(t.at(1.0, -1e-9).is_err());
        assert!(t.at(f64::NAN, 1.0).is_err());
    }

    #[test]
    fn one_point_axis_refuses_interpolation() {
        let t = Table2::new(vec![0.0, 1.0], vec![25.0], vec![vec![1.0], vec![3.0]]).unwrap();
        assert!(close(t.at(0.5, 25.0).unwrap(), 2.0));
        assert!(t.at(0.5, 25.5).is_err());
        assert!(t.at(0.5, 24.5).is_err());
    }

    // Three output voltages by the five tt temperatures, every value different:
    // v(x, t) = 1 + x + t / 100 + x * t / 1000 except for a bend at 125 C, so that
    // no interval is a copy of another.
    fn over_temperature() -> Table2 {
        let t = [-40.0, 25.0, 100.0, 125.0, 150.0];
        let x = [0.0, 0.9, 1.8];
        let value = |x: f64, t: f64| 1.0 + x + t / 100.0 + x * t / 1000.0 + if t == 125.0 { 0.3 } else { 0.0 };
        Table2::new(x.to_vec(), t.to_vec(), x.iter().map(|&x| t.iter().map(|&t| value(x, t)).collect()).collect()).unwrap()
    }

    #[test]
    fn temperature_axis_off_the_grid_and_in_its_last_interval() {
        let table = over_temperature();
        // grid corners: (0, -40) 0.6, (1.8, 150) 1 + 1.8 + 1.5 + 0.27 = 4.57
        assert!(close(table.at(0.0, -40.0).unwrap(), 0.6));
        assert!(close(table.at(1.8, 150.0).unwrap(), 4.57));
        // 60 C, between 25 and 100 at x = 0.9: 35/75 of the way from 2.1725 to 2.99
        assert!(close(table.at(0.9, 60.0).unwrap(), 2.1725 + (2.99 - 2.1725) * 35.0 / 75.0));
        // 137.5 C, the last interval, halfway from 125 C (with its bend) to 150 C, at x = 1.35 halfway from 0.9
        // to 1.8: the mean of 3.5625, 3.535, 4.575 and 4.57
        assert!(close(table.at(1.35, 137.5).unwrap(), 4.060625), "{}", table.at(1.35, 137.5).unwrap());
        // past either end of the temperature axis
        assert!(table.at(0.9, 150.0 + 1e-9).is_err());
        assert!(table.at(0.9, -40.0 - 1e-9).is_err());
    }

    #[test]
    fn refuses_bad_tables() {
        assert!(Table2::new(vec![0.0, 0.0], vec![1.0], vec![vec![1.0], vec![2.0]]).is_err());
        assert!(Table2::new(vec![1.0, 0.0], vec![1.0], vec![vec![1.0], vec![2.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0], vec![vec![1.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0], vec![vec![1.0], vec![f64::NAN]]).is_err());
        assert!(Table2::new(vec![], vec![1.0], vec![]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0]]).is_err());
    }

    #[test]
    fn csv_holds_axes_and_values() {
        let csv = table().to_csv("v", "t", "i");
        let lines: Vec<&str> = csv.lines().collect();
        assert_eq!(lines[0], "# i over v (rows) and t (columns)");
        assert_eq!(lines[1], "v,0e0,1e1");
        assert_eq!(lines[2], "0e0,1e0,2e0");
        assert_eq!(lines[4], "3e0,5e0,1.1e1");
    }

    #[test]
    fn csv_reads_back_exactly() {
        let table = over_temperature();
        let csv = table.to_csv("output_voltage_V", "temperature_C", "current_into_pin_A");
        let back = Table2::from_csv(&csv, "output_voltage_V", "temperature_C", "current_into_pin_A").unwrap();
        assert_eq!(back, table);
    }

    #[test]
    fn garbled_csv_fails_naming_its_line() {
        let csv = table().to_csv("v", "t", "i");
        let read = |text: &str| Table2::from_csv(text, "v", "t", "i").map_err(|e| e.message);
        assert!(read(&csv).is_ok());
        // other names, an empty file, a missing axis or rows
        assert!(read(&csv.replace("# i over", "# q over")).unwrap_err().contains("line 1"));
        assert!(Table2::from_csv(&csv, "v", "t", "q").is_err());
        assert!(read("").unwrap_err().contains("empty"));
        assert!(read("# i over v (rows) and t (columns)\n").unwrap_err().contains("line 2"));
        assert!(read("# i over v (rows) and t (columns)\nv,0e0,1e1\n").unwrap_err().contains("no rows"));
        // a bad number, a short row, a row out of order
        assert!(read(&csv.replace("4e0,8e0", "4e0,eight")).unwrap_err().contains("line 4"));
        assert!(read(&csv.replace("4e0,8e0", "4e0")).unwrap_err().contains("line 4"));
        assert!(read(&csv.replace("1e0,2e0\n", "1e0,2e0,3e0\n")).unwrap_err().contains("line 3"));
        assert!(read(&csv.replace("2e0,4e0,8e0", "0e0,4e0,8e0")).unwrap_err().contains("not strictly increasing"));
        assert!(read(&csv.replace("v,0e0", "x,0e0")).unwrap_err().contains("line 2"));
        assert!(read(&csv.replace("4e0,8e0", "4e0,NaN")).is_err());
    }

    #[test]
    fn column_follows_y() {
        let column = table().column_at(5.0).unwrap();
        assert!(close(column[0], 1.5) && close(column[1], 6.0) && close(column[2], 8.0));
    }
}
